Buffer settling in unity gain
* The steps of slew.sp: 0.1 V to 1.1 V and back with 1 ns edges, 5 pF.
* Each edge's time runs from the start of its input edge to where the
* output last leaves a band of 2^-11 of the 1 V step, 488 uV, around its
* value at the end of the hold. The run is void if the output still moves
* by a quarter of the band over the last 500 ns of a hold.

.param low=0.1 high=1.1 rise_at=2u fall_at=5u edge=1n
.option reltol=1e-5 abstol=1e-14 vntol=1e-8

Vdd vdd 0 {vdd}
Ib vdd ibias 1u
Vin inp 0 pwl(0 {low} {rise_at} {low} {rise_at+edge} {high} {fall_at} {high} {fall_at+edge} {low})
X1 inp out out ibias vdd 0 buffer
Cl out 0 5p

.control
let band = 2^(-11)
tran 0.5n 8u 0 0.5n
meas tran top_v find v(out) at=4.99u
meas tran top_early_v find v(out) at=4.49u
meas tran bottom_v find v(out) at=7.99u
meas tran bottom_early_v find v(out) at=7.49u
if abs(top_v - top_early_v) > band / 4
  echo "settle: the output still moves by $&top_v - $&top_early_v V over the last 500 ns before the falling edge"
  quit 1
end
if abs(bottom_v - bottom_early_v) > band / 4
  echo "settle: the output still moves by $&bottom_v - $&bottom_early_v V over the last 500 ns of the run"
  quit 1
end
let rising = abs(v(out) - top_v)
let falling = abs(v(out) - bottom_v)
meas tran rise_last when rising=band cross=last from=2u to=4.99u
meas tran fall_last when falling=band cross=last from=5u to=7.99u
let settle_rise_ns = (rise_last - 2u) * 1e9
let settle_fall_ns = (fall_last - 5u) * 1e9
let t_settle_ns = max(settle_rise_ns, settle_fall_ns)
print settle_rise_ns
print settle_fall_ns
print t_settle_ns
.endc
.end
