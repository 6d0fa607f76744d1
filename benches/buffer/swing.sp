Buffer output swing in unity gain
* The input sweeps 0 to 1.2 V in 1 mV steps. The tracking error is out - in,
* and the mid-scale error is its value at 0.6 V. From mid-scale the sweep is
* walked down and up to the first point whose error leaves a 1 mV band
* around the mid-scale error; the swing ends where the error crosses the
* band's edge, interpolated between that point and the one before it.

Vdd vdd 0 {vdd}
Ib vdd ibias 1u
Vin inp 0 0.6
X1 inp out out ibias vdd 0 buffer
Cl out 0 5p

.control
dc Vin 0 1.2 0.001
let points = length(v(out))
if points <> 1201
  echo "swing: the sweep gave $&points points, not 1201"
  quit 1
end
let error = v(out) - v(inp)
let middle = 600
let deviation = abs(error - error[middle])
let supply = v(vdd)[0]
* Walk down from mid-scale
let index = middle
let lowest = v(out)[0]
while index > 0
  let below = index - 1
  if deviation[below] > 0.001
    let share = (0.001 - deviation[index]) / (deviation[below] - deviation[index])
    let lowest = v(out)[index] + share * (v(out)[below] - v(out)[index])
    break
  end
  let index = below
end
* Walk up from mid-scale
let index = middle
let highest = v(out)[points - 1]
while index < points - 1
  let above = index + 1
  if deviation[above] > 0.001
    let share = (0.001 - deviation[index]) / (deviation[above] - deviation[index])
    let highest = v(out)[index] + share * (v(out)[above] - v(out)[index])
    break
  end
  let index = above
end
let centre = error[middle]
echo "out - in at mid-scale $&centre V, lowest output $&lowest V, highest output $&highest V"
let vol_mv = lowest * 1e3
let voh_headroom_mv = (supply - highest) * 1e3
print vol_mv
print voh_headroom_mv
.endc
.end
