* Open-loop response of servo_opamp
.include "$ROOT/design/servo_params.spice"

* drive the supplies and the common mode
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm INP 0 dc {0.8*vdd} ac 1

* Close the loop for the operating point alone. The 1 Gohm and 1 F low-pass holds lp at OUT
* at DC and at AC ground from far below 0.01 Hz. INN follows lp through an ideal buffer, because
* the common-gate input draws current that would drop across the 1 Gohm.
Rloop OUT lp 1g
Cloop lp 0 1
EFB INN 0 lp 0 1

* load OUT
Cload OUT VSS {op_cload}

Xdut INP INN OUT VDD VSS servo_opamp

.control
* print the supply current. The input branches draw theirs from INP and INN, so idd_ua leaves them out.
op
let idd_ua = -1e6*i(vdd)
print idd_ua

* sweep the loop gain, with phase in degrees
set units = degrees
ac dec 20 0.01 1g
let loop_db = db(v(out)/v(inp))
let loop_margin = 180 + cph(v(out)/v(inp))
let loop_mhz = real(frequency)/1e6
meas ac gain_db find loop_db at=0.01
meas ac ugf_mhz find loop_mhz when loop_db=0 fall=1
let ugf_khz = 1000*ugf_mhz
print ugf_khz
meas ac pm_deg find loop_margin when loop_db=0 fall=1
.endc
.end
