* Systematic offset of servo_opamp
.include "$ROOT/design/servo_params.spice"

* drive the supplies and the common mode
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm INP 0 {0.8*vdd}

* close the follower
Vfollow OUT INN 0

Xdut INP INN OUT VDD VSS servo_opamp

.control
* print the operating point
op
let vcm_v = v(inp)
let vos_mv = 1000*(v(out) - v(inp))
print vcm_v vos_mv
.endc
.end
