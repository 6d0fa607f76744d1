Buffer start-up in unity gain
* The supply and ibias ramp from zero in 10 us with no initial conditions.
* Three copies hold their inputs at 0.05, 0.6 and 1.15 V. Each prints the
* output's distance from its input 20 us after the ramp.

Vdd vdd 0 pwl(0 0 10u {vdd})
Vl in_low 0 0.05
Vm in_mid 0 0.6
Vh in_high 0 1.15

Il vdd ibias_low pwl(0 0 10u 1u)
Xl in_low out_low out_low ibias_low vdd 0 buffer
Cll out_low 0 5p
Im vdd ibias_mid pwl(0 0 10u 1u)
Xm in_mid out_mid out_mid ibias_mid vdd 0 buffer
Clm out_mid 0 5p
Ih vdd ibias_high pwl(0 0 10u 1u)
Xh in_high out_high out_high ibias_high vdd 0 buffer
Clh out_high 0 5p

.control
tran 20n 30u
meas tran out_low_v find v(out_low) at=30u
meas tran out_mid_v find v(out_mid) at=30u
meas tran out_high_v find v(out_high) at=30u
let startup_err_mv = abs(out_low_v - 0.05) * 1e3
print startup_err_mv
let startup_err_mv = abs(out_mid_v - 0.6) * 1e3
print startup_err_mv
let startup_err_mv = abs(out_high_v - 1.15) * 1e3
print startup_err_mv
.endc
.end
