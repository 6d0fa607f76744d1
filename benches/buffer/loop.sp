Buffer loop gain in unity gain by a double-injection probe
* Two equal copies of the buffer run in unity gain. Each breaks its loop
* between out and inn with a probe: copy A injects a voltage in series,
* copy B a current into out. Middlebrook's double-injection formula then
* gives the loop gain T = (Tv Ti - 1) / (Tv + Ti + 2), with
* Tv = -v(out) / v(inn) in copy A and Ti = -i(out side) / i(inn side) in copy B.

.param vcm=0.6

Vdd vdd 0 {vdd}
Iba vdd ibias_a 1u
Ibb vdd ibias_b 1u
Vin inp 0 {vcm}

* Copy A: voltage injection, v(inn_a) - v(out_a) = 1
Xa inp inn_a out_a ibias_a vdd 0 buffer
Cla out_a 0 5p
Vpa inn_a out_a dc 0 ac 1

* Copy B: current injection into out_b
Xb inp inn_b out_b ibias_b vdd 0 buffer
Clb out_b 0 5p
Vpb inn_b out_b dc 0
Ipb 0 out_b dc 0 ac 1

.control
set units = degrees
let levels = vector(5)
let levels[0] = 0.05
let levels[1] = 0.2
let levels[2] = 0.6
let levels[3] = 1.0
let levels[4] = 1.15
let margins = vector(5)
let index = 0
while index < 5
  let level = levels[index]
  alterparam vcm = $&level
  reset
  ac dec 40 1 1e9
  let tv = -v(out_a) / v(inn_a)
  * Current into inn's side is the probe's current, out's side gives the rest
  let into_inn = -i(Vpb)
  let ti = -(into_inn - 1) / into_inn
  let loop_gain = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop_gain)
  let loop_phase = cph(loop_gain)
  meas ac crossing_hz when loop_db=0 fall=1
  meas ac crossing_phase find loop_phase at=crossing_hz
  let margins[index] = 180 + crossing_phase
  let margin = margins[index]
  let low_db = loop_db[0]
  echo "common mode $&level V, loop gain at 1 Hz $&low_db dB, loop crossing at $&crossing_hz Hz, phase margin $&margin deg"
  destroy all
  let index = index + 1
end
let pm_min_deg = vecmin(margins)
print pm_min_deg
.endc
.end
