# OROMA

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

CELLS := lna_core lna_band_switch lna_top servo_opamp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

TABLES := $(shell tclsh oroma/oroma.tcl characterise --list)
GMID := $(TABLES:%=tests/cases/gmid/%.tsv)

.PHONY: all design netlists layout signoff test clean tables solve check-solver trim params servo check-servo FORCE

all: netlists layout

# Build every view and sign off
design: netlists layout
	signoff run signoff/lna.toml

netlists: $(NETLISTS)

# Netlist each cell with its subcells, since lna_top.spice holds their subcircuits
build/xschem/%.spice: $(wildcard xschem/*.sch xschem/*.sym) xschem/servo_opamp.sch xschem/xschemrc xschem/netlist.tcl oroma/lib/diffusion.tcl design/lna_params.tcl design/servo_params.tcl
	tclsh xschem/netlist.tcl $*

# Draw the op-amp schematic again when its sizes change, since the count of bias units follows them
xschem/servo_opamp.sch: xschem/servo_opamp_sch.tcl design/servo_params.tcl
	tclsh xschem/servo_opamp_sch.tcl

layout: $(GDS)

$(GDS) &: layout/build.tcl layout/lna_core.tcl layout/lna_band_switch.tcl layout/lna_top.tcl layout/rows.tcl layout/servo_opamp.tcl design/lna_params.tcl design/servo_params.tcl
	@mkdir -p build/gds build/magic
	cd build/magic && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/build.tcl < /dev/null > magic.log 2>&1 || (tail -40 magic.log; exit 1)
	@for gds in $(GDS); do test -s $$gds || { echo "missing $$gds"; exit 1; }; done

signoff: netlists layout
	signoff run signoff/lna.toml

test: netlists layout
	tclsh tests/run.tcl

# Characterise the devices and fit their mismatch; every run remakes the committed tables
tables: $(GMID) tests/cases/mismatch/avt.tsv

tests/cases/gmid/%.tsv: FORCE
	tclsh oroma/oroma.tcl characterise $(word 1,$(subst _, ,$*))_$(word 2,$(subst _, ,$*)) \
		$(word 3,$(subst _, ,$*)) $(subst m,-,$(word 4,$(subst _, ,$*)))

tests/cases/mismatch/avt.tsv: FORCE
	tclsh oroma/oroma.tcl fit-avt

# Size the LNA and write the n study
solve: netlists
	tclsh oroma/oroma.tcl solve

# Trim the gate bias and the match on the extracted block, then write the parameter files
trim: netlists
	tclsh oroma/oroma.tcl trim

params:
	tclsh oroma/oroma.tcl emit

# Run the solver's sizing on the schematic and compare its predictions
check-solver: netlists
	tclsh oroma/oroma.tcl check-solver

# Size both servo cores, run them in ngspice and write the servo study
servo: build/oroma/solve/lna.tcl
	tclsh oroma/oroma.tcl servo

# Compare each servo budget with its mismatch samples
check-servo: build/oroma/servo/servo.tcl
	tclsh oroma/oroma.tcl check-servo

build/oroma/servo/servo.tcl:
	$(MAKE) servo

# Make the solve result without rewriting the n study
build/oroma/solve/lna.tcl:
	tclsh oroma/oroma.tcl solve --doc ""

# Compute the M0 gate resistance of the drawn fingers
benches/gate_resistance.spice: benches/gate_resistance.tcl design/lna_params.tcl
	tclsh benches/gate_resistance.tcl

FORCE:

clean:
	rm -rf build
