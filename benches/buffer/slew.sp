Buffer slew rate in unity gain
* The input steps from 0.1 V to 1.1 V and back with 1 ns edges, so the
* adapter changes mode on each edge. Each slope is taken from 20% to 80%
* of the 1 V step, 0.3 V to 0.9 V. Before each edge the output must sit
* within 50 mV of its level and move by less than 1 mV over the last
* 200 ns, or the edge would start from a transient. A part's own offset
* of some millivolts does not void the run.

.param low=0.1 high=1.1 rise_at=2u fall_at=5u edge=1n

Vdd vdd 0 {vdd}
Ib vdd ibias 1u
Vin inp 0 pwl(0 {low} {rise_at} {low} {rise_at+edge} {high} {fall_at} {high} {fall_at+edge} {low})
X1 inp out out ibias vdd 0 buffer
Cl out 0 5p

.control
tran 0.5n 8u
meas tran start_v find v(out) at=1.99u
meas tran top_v find v(out) at=4.99u
meas tran start_early find v(out) at=1.79u
meas tran top_early find v(out) at=4.79u
if abs(start_v - 0.1) > 0.05
  echo "slew: the output sits at $&start_v V before the rising edge, not within 50 mV of 0.1 V"
  quit 1
end
if abs(top_v - 1.1) > 0.05
  echo "slew: the output sits at $&top_v V before the falling edge, not within 50 mV of 1.1 V"
  quit 1
end
if abs(start_v - start_early) > 1m
  echo "slew: the output still moves before the rising edge, from $&start_early V to $&start_v V in 200 ns"
  quit 1
end
if abs(top_v - top_early) > 1m
  echo "slew: the output still moves before the falling edge, from $&top_early V to $&top_v V in 200 ns"
  quit 1
end
meas tran rise_low when v(out)=0.3 rise=1 from=2u to=5u
meas tran rise_high when v(out)=0.9 rise=1 from=2u to=5u
meas tran fall_high when v(out)=0.9 fall=1 from=5u to=8u
meas tran fall_low when v(out)=0.3 fall=1 from=5u to=8u
let sr_rise_vus = 0.6 / (rise_high - rise_low) / 1e6
let sr_fall_vus = 0.6 / (fall_low - fall_high) / 1e6
print sr_rise_vus
print sr_fall_vus
.endc
.end
