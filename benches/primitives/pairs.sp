PMOS pair offset bench
* Each pair carries 6 uA of tail, about 3 uA a side, with both drains held
* at 0.2 V. The sweep moves g2 about g1 and the offset is v(g1) - v(g2)
* where the two drain currents are equal.

.param vgate=0.3 vdrain=0.2 itail=6u

Vdd vdd 0 {vdd}
Vg1 g1 0 {vgate}
Vg2 g2 0 {vgate}

* pair_id_s
X1 d1_1 d2_1 g1 g2 s_1 vdd pair_id_s
I1 vdd s_1 {itail}
Va1 d1_1 0 {vdrain}
Vb1 d2_1 0 {vdrain}

* pair_id_m
X2 d1_2 d2_2 g1 g2 s_2 vdd pair_id_m
I2 vdd s_2 {itail}
Va2 d1_2 0 {vdrain}
Vb2 d2_2 0 {vdrain}

* pair_id_l
X3 d1_3 d2_3 g1 g2 s_3 vdd pair_id_l
I3 vdd s_3 {itail}
Va3 d1_3 0 {vdrain}
Vb3 d2_3 0 {vdrain}

* pair_cc_s
X4 d1_4 d2_4 g1 g2 s_4 vdd pair_cc_s
I4 vdd s_4 {itail}
Va4 d1_4 0 {vdrain}
Vb4 d2_4 0 {vdrain}

* pair_cc_m
X5 d1_5 d2_5 g1 g2 s_5 vdd pair_cc_m
I5 vdd s_5 {itail}
Va5 d1_5 0 {vdrain}
Vb5 d2_5 0 {vdrain}

* pair_cc_l
X6 d1_6 d2_6 g1 g2 s_6 vdd pair_cc_l
I6 vdd s_6 {itail}
Va6 d1_6 0 {vdrain}
Vb6 d2_6 0 {vdrain}

.control
* Sweep g2 over 20 mV each side of g1 in 20 uV steps
dc Vg2 0.28 0.32 20u
let vg = 0.3
* Measure each pair in turn, then print its offset
let balance = i(Va1) - i(Vb1)
meas dc cross1 when balance=0
let vos_sys_uv = (vg - cross1) * 1e6
print vos_sys_uv
let balance = i(Va2) - i(Vb2)
meas dc cross2 when balance=0
let vos_sys_uv = (vg - cross2) * 1e6
print vos_sys_uv
let balance = i(Va3) - i(Vb3)
meas dc cross3 when balance=0
let vos_sys_uv = (vg - cross3) * 1e6
print vos_sys_uv
let balance = i(Va4) - i(Vb4)
meas dc cross4 when balance=0
let vos_sys_uv = (vg - cross4) * 1e6
print vos_sys_uv
let balance = i(Va5) - i(Vb5)
meas dc cross5 when balance=0
let vos_sys_uv = (vg - cross5) * 1e6
print vos_sys_uv
let vos_mc_mv = (vg - cross5) * 1e3
print vos_mc_mv
let balance = i(Va6) - i(Vb6)
meas dc cross6 when balance=0
let vos_sys_uv = (vg - cross6) * 1e6
print vos_sys_uv
.endc
.end
