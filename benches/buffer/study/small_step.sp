Buffer small-step settling in unity gain
* A 10 mV step at an input of 0.3 V, where the pair works with the bars
* shorted too, with 5 pF on the output. Prints the time after the edge at
* which the output last leaves a band of 2^-11 of the step around its
* final value. The band is 4.9 uV, so the tolerances are tight.

.option reltol=1e-6 abstol=1e-15 vntol=1e-10
Vdd vdd 0 {vdd}
Ib vdd ibias 1u
Vin inp 0 pwl(0 0.3 4u 0.3 4.001u 0.31 8u 0.31)
X1 inp out out ibias vdd 0 buffer
Cl out 0 5p

.control
tran 0.2n 8u 0 0.5n
meas tran final find v(out) at=7.9u
let deviation = abs(v(out) - final)
meas tran last_out when deviation=4.8828e-6 cross=last from=4.001u to=7.9u
let step_settle_ns = (last_out - 4.001u) * 1e9
print step_settle_ns
.endc
.end
