* Bluetooth voltage gain of lna_top
.include "$ROOT/design/lna_params.spice"

* set the mode
.param fc = {f_bt}
.param vmode = 0
.param vgate = {vg_bt}
.include "$ROOT/benches/lna_network.spice"

* Solve with KLU, which is several times faster on the 18,000 resistors of the rc netlist.
* The noise benches keep the default solver, because ngspice 45 refuses .noise under KLU.
.options klu

* drive the input network from the 50 ohm source
Vsrc SRC 0 dc 0 ac 1
Rsrc SRC PIN 50

.control
* print the operating point
op
let vout_dc = v(rfout)
print vout_dc

* sweep the gain from the input port node across the band
ac lin 41 2.38g 2.42g
let av_db = db(v(rfout)/v(pin))
let av_min_db = vecmin(av_db)
print av_min_db
.endc
.end
