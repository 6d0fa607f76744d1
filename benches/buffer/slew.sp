Buffer slew rate in unity gain
* The input steps from 0.1 V to 1.1 V and back with 1 ns edges, so the
* adapter changes mode on each edge. Each slope is taken from 20% to 80%
* of the 1 V step, 0.3 V to 0.9 V. The output must first settle within
* 10 mV of 0.1 V, or the rising edge would start from elsewhere.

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
if abs(start_v - 0.1) > 0.01
  echo "slew: the output sits at $&start_v V before the rising edge, not within 10 mV of 0.1 V"
  quit 1
end
if abs(top_v - 1.1) > 0.01
  echo "slew: the output sits at $&top_v V before the falling edge, not within 10 mV of 1.1 V"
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
