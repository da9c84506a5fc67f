# ---------------------------------------------------------------------------
# Makefile : ronmux8 sizing, views, tests and sign-off
# ---------------------------------------------------------------------------

ROOT    := $(CURDIR)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS   := ronmux_sw ronmux_guard ronmux_dec ronmux_seldrv ronmux_decap ronmux_mim ronmux_cap
BLOCKS  := 4 8 16

GDS       := $(patsubst %,build/gds/%.gds,$(CELLS))
BLOCK_GDS := $(patsubst %,build/gds/ronmux%.gds,$(BLOCKS))

# cells with a MIM device, whose extraction is discounted
MIM_CELLS  := ronmux_sw ronmux_mim ronmux_cap ronmux8
DISCOUNTED := $(patsubst %,build/extracted/%.discounted.spice,$(MIM_CELLS))

SPEC   := specs/ronmux8.spec
SIZES  := build/sizing/$(basename $(notdir $(SPEC))).sizes
ENGINE := bin/ronmux $(wildcard ronmux/*.tcl)

.PHONY: all layout blocks netlists discount sizing test tcltest signoff pairs pmos slice mc500 clean

# A sizing run that stops half-way leaves no sizes behind.
.DELETE_ON_ERROR:

all: sizing blocks discount

layout: $(GDS)

blocks: $(BLOCK_GDS)

netlists: blocks

# ---------------------------------------------------------------------------
# Tiled blocks
# ---------------------------------------------------------------------------

# The tiler writes the block's GDS and its schematic netlist, cells/ronmuxN.spice.
$(BLOCK_GDS): build/gds/ronmux%.gds: $(GDS) layout/tile.tcl layout/draw.tcl ronmux/blocknet.tcl
	cd build/mag && CHANNELS=$* $(MAGIC) $(ROOT)/layout/tile.tcl </dev/null >ronmux$*.log 2>&1 \
		|| { cat ronmux$*.log; exit 1; }
	@test -s $@ || { echo "no $@ written; see build/mag/ronmux$*.log"; exit 1; }

# ---------------------------------------------------------------------------
# Extraction and its discount
# ---------------------------------------------------------------------------

# Magic counts the field of every MIM device a second time as metal4 over
# metal3 overlap. The discount removes it, and every bench and the sizing
# engine read the discounted netlist.
discount: $(DISCOUNTED)

EXTRACT := signoff extract -D sw_netlist= -D mim_netlist= -D cap_netlist= -D block_netlist= signoff/ronmux8.toml

build/extracted/ronmux_sw.spice: build/gds/ronmux_sw.gds cells/ronmux_sw.spice
	$(EXTRACT) ronmux_sw

build/extracted/ronmux_mim.spice: build/gds/ronmux_mim.gds cells/ronmux_mim.spice
	$(EXTRACT) ronmux_mim

build/extracted/ronmux_cap.spice: build/gds/ronmux_cap.gds cells/ronmux_cap.spice cells/ronmux_mim.spice
	$(EXTRACT) ronmux_cap

build/extracted/ronmux8.spice: build/gds/ronmux8.gds $(wildcard cells/*.spice)
	$(EXTRACT) ronmux8

build/extracted/%.discounted.spice: build/extracted/%.spice bin/discount ronmux/discount.tcl ronmux/capacitor.tcl
	bin/discount $< $@ build/extracted/$*.discount.md

# ---------------------------------------------------------------------------
# Sizing engine
# ---------------------------------------------------------------------------

# The engine reads the gate drive of the drawn switch from its discounted
# extraction.
$(SIZES): $(SPEC) build/extracted/ronmux_sw.discounted.spice $(ENGINE)
	bin/ronmux size $(SPEC)

# The build stops here if the drawn schematic is not at the engine's sizes.
sizing: $(SIZES)
	bin/ronmux check $(SIZES)

# The capacitor array is tiled from the unit's view in the run folder.
build/gds/ronmux_cap.gds: build/gds/ronmux_mim.gds

build/gds/%.gds: layout/cells/%.tcl layout/draw.tcl layout/build.tcl
	@mkdir -p build/mag build/gds
	cd build/mag && CELL=$* ROOT=$(ROOT) $(MAGIC) $(ROOT)/layout/build.tcl </dev/null >$*.log 2>&1 \
		|| { cat $*.log; exit 1; }
	@test -s $@ || { echo "no $@ written; see build/mag/$*.log"; exit 1; }

# The engine's own cases read the sizing run's results.
tcltest: sizing blocks
	tclsh tests/all.tcl

# The 4:1 and 16:1 tilings are held to drc and lvs until their release.
signoff: layout blocks discount
	signoff run signoff/ronmux_tiles.toml --only drc,lvs
	signoff run signoff/ronmux8.toml

test: sizing tcltest signoff

# pair voltages of the switch schematic, for its design note
pairs:
	tclsh benches/pairs.tcl
	cp build/pairs/pairs.md doc/ronmux_sw_pairs.md

# candidate transmission gate PMOS devices, off at ff_1v62_125 and on at ss_1v62_m40
PMOS_CORNERS := ff:125 ss:-40

pmos:
	@mkdir -p build/pmos
	@for corner in $(PMOS_CORNERS); do \
		process=$${corner%%:*}; temperature=$${corner#*:}; \
		printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice %s\n.temp %s\n.param vdd=1.62\n' \
			"$(PDK_ROOT)" $$process $$temperature > build/pmos/corner.spice; \
		printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > build/pmos/.spiceinit; \
		cp benches/sw_pmos.sp build/pmos/; \
		echo "== $$process $$temperature C"; \
		(cd build/pmos && ngspice -b sw_pmos.sp 2>&1) | grep '^[a-z_0-9]* = ' || exit 1; \
	done

# decoder slice timing on the schematic, for its design note
SLICE_CORNERS := tt:27:1.80 ff:-40:1.98 ss:-40:1.62

slice:
	@mkdir -p build/slice
	@for corner in $(SLICE_CORNERS); do \
		process=$${corner%%:*}; rest=$${corner#*:}; temperature=$${rest%%:*}; vdd=$${rest#*:}; \
		printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice %s\n.temp %s\n.param vdd=%s\n' \
			"$(PDK_ROOT)" $$process $$temperature $$vdd > build/slice/corner.spice; \
		printf '.include %s/cells/%s.spice\n' $(ROOT) ronmux_sw $(ROOT) ronmux_dec $(ROOT) ronmux_seldrv \
			> build/slice/cells.spice; \
		printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > build/slice/.spiceinit; \
		cp benches/dec_slice.sp build/slice/; \
		echo "== $$process $$temperature C $$vdd V"; \
		(cd build/slice && ngspice -b dec_slice.sp > dec_slice.log 2>&1) || { cat build/slice/dec_slice.log; exit 1; }; \
		if grep -qiE 'error|failed' build/slice/dec_slice.log; then \
			grep -iE 'error|failed' build/slice/dec_slice.log; exit 1; \
		fi; \
		grep '^[a-z_0-9]* = ' build/slice/dec_slice.log || exit 1; \
	done

# ---------------------------------------------------------------------------
# Mismatch samples, outside CI
# ---------------------------------------------------------------------------

# Fixed-seed samples of the pedestal and bbm benches at tt and at the slowest
# and fastest corners. The seeds are 1 to MC_SAMPLES, so the 40 of the
# pedestal_mc row in CI are the first of them. Each corner is one call of
# signoff in build/mc500/samplesN/CORNER, about 4 core-hours, and leaves a
# stamp when it ends, so that make takes an interrupted run up again at the
# next corner without one. The report is written even where a row fails,
# and make then fails.
MC_SAMPLES := 500
MC_CORNERS := tt ss_1v62_m40 ff_1v98_m40
MC_JOBS    := 2
MC_RUNS    := build/mc500/samples$(MC_SAMPLES)
MC_FOLDERS := $(patsubst %,$(MC_RUNS)/%,$(MC_CORNERS))
MC_BENCHES := benches/pedestal.tcl benches/pedestal_block.sp benches/bbm.tcl benches/bbm_block.sp benches/stress.tcl

mc500: $(patsubst %,%/stamp,$(MC_FOLDERS))
	@tclsh benches/mc500.tcl report $(MC_SAMPLES) $(MC_FOLDERS) > build/mc500/report.md; \
	status=$$?; cat build/mc500/report.md; exit $$status

$(MC_RUNS)/%/stamp: $(DISCOUNTED) $(MC_BENCHES) signoff/ronmux8.toml
	tclsh benches/mc500.tcl run $* $(MC_SAMPLES) $(MC_JOBS) $(MC_RUNS)/$*

clean:
	rm -rf build
