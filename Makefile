# OROMA

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

CELLS := lna_core lna_band_switch lna_top
NETLISTS := $(CELLS:%=build/xschem/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: all design netlists layout signoff test clean

all: netlists layout

# Build every view and sign off
design: netlists layout
	signoff run signoff/lna.toml

netlists: $(NETLISTS)

# Netlist each cell with its subcells, since lna_top.spice holds their subcircuits
build/xschem/%.spice: $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc xschem/netlist.tcl design/lna_params.tcl
	tclsh xschem/netlist.tcl $*

layout: $(GDS)

$(GDS) &: layout/build.tcl layout/lna_core.tcl layout/lna_band_switch.tcl layout/lna_top.tcl design/lna_params.tcl
	@mkdir -p build/gds build/magic
	cd build/magic && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/build.tcl < /dev/null > magic.log 2>&1 || (tail -40 magic.log; exit 1)
	@for gds in $(GDS); do test -s $$gds || { echo "missing $$gds"; exit 1; }; done

signoff: netlists layout
	signoff run signoff/lna.toml

test: netlists layout
	tclsh tests/run.tcl

clean:
	rm -rf build
