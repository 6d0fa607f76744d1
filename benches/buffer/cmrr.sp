Buffer common-mode rejection
* The open-loop setup of openloop.sp: a DC servo holds the output at 0.6 V
* through inn, so at 100 Hz inn is an AC ground unless cm puts the same AC
* on it as on inp. Each level runs twice, differential with cm=0 and
* common mode with cm=1, and the rejection is the ratio of the two gains.

.param vcm=0.6 vmid=0.6 cm=0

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
Vn inn shifted dc {vcm} ac {cm}
En shifted 0 filtered 0 1

.control
let grid = vector(12) * 0.1 + 0.05
let rejections = vector(12)
let differentials = vector(12)
let commons = vector(12)
let index = 0
while index < 12
  let level = grid[index]
  alterparam vcm = $&level
  alterparam cm = 0
  reset
  ac lin 1 100 100
  let differentials[index] = mag(v(out))
  destroy all
  alterparam cm = 1
  reset
  ac lin 1 100 100
  let commons[index] = mag(v(out))
  destroy all
  let differential = differentials[index]
  let common = commons[index]
  let rejection = 20 * log10(differential / common)
  let rejections[index] = rejection
  echo "common mode $&level V, differential gain $&differential, common-mode gain $&common, rejection $&rejection dB"
  let index = index + 1
end
let cmrr_min_db = vecmin(rejections)
print cmrr_min_db
.endc
.end
