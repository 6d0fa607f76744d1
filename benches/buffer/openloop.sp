Buffer open-loop gain and unity-gain frequency
* A DC servo holds the output at 0.6 V: inn follows the output through a
* low-pass of about 0.16 nHz, so at every analysed frequency inn is an AC
* ground and the loop is open. Both inputs sit at the swept common mode.

.param vcm=0.6 vmid=0.6

Vdd vdd 0 {vdd}
Ib vdd ibias 1u
Vp inp 0 dc {vcm} ac 1
X1 inp inn out ibias vdd 0 buffer
Cl out 0 5p

* Servo: inn = vcm + (out - vmid), filtered
Vmid mid 0 {vmid}
Es servo 0 out mid 1
Rs servo filtered 1G
Cs filtered 0 1
Vn inn shifted {vcm}
En shifted 0 filtered 0 1

.control
set units = degrees
let grid = vector(12) * 0.1 + 0.05
let gains = vector(12)
let ugbs = vector(12)
let index = 0
while index < 12
  let level = grid[index]
  alterparam vcm = $&level
  reset
  ac dec 20 1 1e9
  * Gain at 1 Hz, far above the servo's pole
  meas ac gain_db find vdb(out) at=1
  meas ac ugb_hz when vdb(out)=0 fall=1
  let gains[index] = gain_db
  let ugbs[index] = ugb_hz
  echo "common mode $&level V, gain $&gain_db dB, unity gain at $&ugb_hz Hz"
  destroy all
  let index = index + 1
end
let gain_min_db = vecmin(gains)
let ugb_min_mhz = vecmin(ugbs) / 1e6
let ugb_var_pct = (vecmax(ugbs) - vecmin(ugbs)) / 2 / mean(ugbs) * 100
print gain_min_db
print ugb_min_mhz
print ugb_var_pct
.endc
.end
