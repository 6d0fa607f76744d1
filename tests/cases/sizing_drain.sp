Drain capacitance per um of width
* An AC source on each drain at its bias; the imaginary part of its current
* over 2 pi f gives the capacitance at the drain, per um of the 10 um width.

Vg g 0 0.5
Vd d 0 dc 0.35 ac 1
Xn d g 0 0 sg13_lv_nmos w=10u l=1u ng=2

Vdd vdd 0 {vdd}
Vgp gp 0 0.7
Vdp dp 0 dc 0.85 ac 1
Xp dp gp vdd vdd sg13_lv_pmos w=10u l=1u ng=2

Vg8 g8 0 0.5
Vd8 d8 0 dc 0.35 ac 1
Xn8 d8 g8 0 0 sg13_lv_nmos w=10u l=4u ng=8

.control
ac lin 1 1meg 1meg
let nmos_ff_per_um = -imag(i(Vd)) / (2 * pi * 1e6) / 10 * 1e15
let pmos_ff_per_um = -imag(i(Vdp)) / (2 * pi * 1e6) / 10 * 1e15
let nmos8_ff_per_um = -imag(i(Vd8)) / (2 * pi * 1e6) / 10 * 1e15
print nmos_ff_per_um
print pmos_ff_per_um
print nmos8_ff_per_um
.endc
.end
