* DECT input-stage transconductance of lna_top
.include "$ROOT/design/lna_params.spice"

* set the mode
.param fc = {f_dect}
.param vmode = {vdd}
.param vgate = {vg_dect}
.include "$ROOT/benches/lna_network.spice"

* Solve with KLU, which is several times faster on the 18,000 resistors of the rc netlist.
* The noise benches keep the default solver, because ngspice 45 refuses .noise under KLU.
.options klu

* drive the input network from the 50 ohm source
Vsrc SRC 0 dc 0 ac 1
Rsrc SRC PIN 50

* short RFOUT at AC through 1 nF and a 0 V source
Cshort RFOUT SHORT {cblock_out}
Vshort SHORT 0 0

* carry the target into the control block as a node voltage
Vtarget TARGET 0 {gm_dect}

.control
* print the operating point
op
let vout_dc = v(rfout)
print vout_dc
let gm_target = v(target)
set target = "$&gm_target"

* read the drain current over the gate-source voltage at 100 MHz
ac lin 1 100meg 100meg
let gm_ac = mag(i(vshort))/mag(v(rfin) - v(rfsrc))
let gm_error_pct = 100*(gm_ac - $target)/$target
print gm_ac gm_error_pct
.endc
.end
