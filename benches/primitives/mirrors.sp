Mirror ratio bench
* Each mirror's reference is diode-connected and fed a fixed current. Both
* outputs are held at the reference's drain voltage by a follower source,
* and the output current is compared with the nominal ratio times the
* reference current.

Vdd vdd 0 {vdd}

* mirror_n_s, ratios 1 and 2
X1 r1 o1_1 o2_1 r1 0 0 mirror_n_s
Iref1 vdd r1 1u
Ea1 ha1 0 r1 0 1
Va1 ha1 o1_1 0
Eb1 hb1 0 r1 0 1
Vb1 hb1 o2_1 0

* mirror_n_m, ratios 2 and 4
X2 r2 o1_2 o2_2 r2 0 0 mirror_n_m
Iref2 vdd r2 2u
Ea2 ha2 0 r2 0 1
Va2 ha2 o1_2 0
Eb2 hb2 0 r2 0 1
Vb2 hb2 o2_2 0

* mirror_n_l, ratios 4 and 4
X3 r3 o1_3 o2_3 r3 0 0 mirror_n_l
Iref3 vdd r3 4u
Ea3 ha3 0 r3 0 1
Va3 ha3 o1_3 0
Eb3 hb3 0 r3 0 1
Vb3 hb3 o2_3 0

* mirror_p_s, ratios 1 and 2
X4 r4 o1_4 o2_4 r4 vdd vdd mirror_p_s
Iref4 r4 0 1u
Ea4 ha4 0 r4 0 1
Va4 o1_4 ha4 0
Eb4 hb4 0 r4 0 1
Vb4 o2_4 hb4 0

* mirror_p_m, ratios 2 and 4
X5 r5 o1_5 o2_5 r5 vdd vdd mirror_p_m
Iref5 r5 0 2u
Ea5 ha5 0 r5 0 1
Va5 o1_5 ha5 0
Eb5 hb5 0 r5 0 1
Vb5 o2_5 hb5 0

* mirror_p_l, ratios 4 and 4
X6 r6 o1_6 o2_6 r6 vdd vdd mirror_p_l
Iref6 r6 0 4u
Ea6 ha6 0 r6 0 1
Va6 o1_6 ha6 0
Eb6 hb6 0 r6 0 1
Vb6 o2_6 hb6 0

.control
op
* mirror_n_s
let ratio_err_pct = (i(Va1) / (1 * 1e-06) - 1) * 100
print ratio_err_pct
let ratio_err_pct = (i(Vb1) / (2 * 1e-06) - 1) * 100
print ratio_err_pct
* mirror_n_m
let ratio_err_pct = (i(Va2) / (2 * 2e-06) - 1) * 100
print ratio_err_pct
let ratio_err_pct = (i(Vb2) / (4 * 2e-06) - 1) * 100
print ratio_err_pct
* mirror_n_l
let ratio_err_pct = (i(Va3) / (4 * 4e-06) - 1) * 100
print ratio_err_pct
let ratio_err_pct = (i(Vb3) / (4 * 4e-06) - 1) * 100
print ratio_err_pct
* mirror_p_s
let ratio_err_pct = (i(Va4) / (1 * 1e-06) - 1) * 100
print ratio_err_pct
let ratio_err_pct = (i(Vb4) / (2 * 1e-06) - 1) * 100
print ratio_err_pct
* mirror_p_m
let ratio_err_pct = (i(Va5) / (2 * 2e-06) - 1) * 100
print ratio_err_pct
let ratio_err_pct = (i(Vb5) / (4 * 2e-06) - 1) * 100
print ratio_err_pct
* mirror_p_l
let ratio_err_pct = (i(Va6) / (4 * 4e-06) - 1) * 100
print ratio_err_pct
let ratio_err_pct = (i(Vb6) / (4 * 4e-06) - 1) * 100
print ratio_err_pct
.endc
.end
