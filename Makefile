# ---------------------------------------------------------------------------
# Makefile : ronmux8 views, tests and sign-off
# ---------------------------------------------------------------------------

ROOT    := $(CURDIR)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS   := ronmux_sw

GDS := $(patsubst %,build/gds/%.gds,$(CELLS))

.PHONY: all layout test tcltest signoff pairs pmos clean

all: layout

layout: $(GDS)

build/gds/%.gds: layout/cells/%.tcl layout/draw.tcl layout/build.tcl
	@mkdir -p build/mag build/gds
	cd build/mag && CELL=$* ROOT=$(ROOT) $(MAGIC) $(ROOT)/layout/build.tcl </dev/null >$*.log 2>&1 \
		|| { cat $*.log; exit 1; }
	@test -s $@ || { echo "no $@ written; see build/mag/$*.log"; exit 1; }

tcltest:
	tclsh tests/all.tcl

signoff: layout
	signoff run signoff/ronmux8.toml

test: tcltest signoff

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

clean:
	rm -rf build
