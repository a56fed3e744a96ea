* Bluetooth S-parameters of lna_top
.include "$ROOT/design/lna_params.spice"

* set the mode
.param fc = {f_bt}
.param vmode = 0
.param vgate = {vg_bt}
.include "$ROOT/benches/lna_network.spice"

* Solve with KLU, which is several times faster on the 18,000 resistors of the rc netlist.
* The noise benches keep the default solver, because ngspice 45 refuses .noise under KLU.
.options klu

* drive the input network from port 1
Vp1 PIN 0 dc 0 ac 1 portnum 1 z0 50

* reach port 2 through the output DC block
Cout RFOUT POUT {cblock_out}
Vp2 POUT 0 dc 0 ac 0 portnum 2 z0 50

.control
* print the operating point
op
let vout_dc = v(rfout)
print vout_dc

* sweep the match across the band in 1 MHz steps
sp lin 41 2.38g 2.42g
let s11_db = db(S_1_1)
let s11_centre_db = s11_db[20]
let s11_max_db = vecmax(s11_db)
print s11_centre_db s11_max_db

* sweep the stability from 0.1 to 10 GHz, where k > 1 with |delta| < 1 is unconditional
sp dec 100 0.1g 10g
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let k = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2)/(2*mag(S_1_2*S_2_1))
let k_min = vecmin(k)
let delta_max = vecmax(mag(delta))
print k_min delta_max
.endc
.end
