# ---------------------------------------------------------------------------
# Makefile : ronmux8 views, tests and sign-off
# ---------------------------------------------------------------------------

ROOT    := $(CURDIR)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS   := ronmux_sw

GDS := $(patsubst %,build/gds/%.gds,$(CELLS))

.PHONY: all layout test tcltest signoff pairs clean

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

clean:
	rm -rf build
