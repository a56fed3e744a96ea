* DECT supply current of lna_top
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
Vsrc SRC 0 dc 0
Rsrc SRC PIN 50

.control
* print the operating point
op
let vout_dc = v(rfout)
print vout_dc

* Read the Vdd source alone, because Vrepl draws the replica current from the VDD node.
let idd_ma = -1000*i(vdd)
print idd_ma
.endc
.end
