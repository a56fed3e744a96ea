* Bluetooth S11 minimum of lna_top, for oroma trim
.include "$ROOT/design/lna_params.spice"

* set the mode
.param fc = {f_bt}
.param vmode = 0
.param vgate = {vg_bt}
.include "$ROOT/benches/lna_network.spice"
.options klu

* drive the input network from port 1
Vp1 PIN 0 dc 0 ac 1 portnum 1 z0 50

* reach port 2 through the output DC block
Cout RFOUT POUT {cblock_out}
Vp2 POUT 0 dc 0 ac 0 portnum 2 z0 50

.control
op

* find the least S11 in 2 MHz steps, then place it on a parabola through its neighbours
sp lin 401 1.9g 2.9g
let s11_db = db(S_1_1)
let best = 0
let k = 1
while k < length(s11_db)
  if s11_db[k] < s11_db[best]
    let best = k
  end
  let k = k + 1
end
let s11_min_db = s11_db[best]
let f_min_mhz = real(frequency[best])/1e6
let f_min_edge = 1
if best > 0
  if best < length(s11_db) - 1
    let f_min_edge = 0
    let f_step = real(frequency[1]) - real(frequency[0])
    let y0 = s11_db[best - 1]
    let y1 = s11_db[best]
    let y2 = s11_db[best + 1]
    let f_min_mhz = (real(frequency[best]) + 0.5*f_step*(y0 - y2)/(y0 - 2*y1 + y2))/1e6
  end
end
print s11_min_db f_min_mhz f_min_edge
.endc
.end
