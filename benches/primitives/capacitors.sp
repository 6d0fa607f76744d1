Capacitor array ratio bench
* The shared bottom plate (bot) of each array is driven with 1 V AC and both
* top plates (a and b) are held at AC ground by 0 V sources, as the virtual
* ground of a switched-capacitor stage holds them. The bottom plate's large
* capacitance to the substrate then loads only the source, and each top
* plate's current measures just what couples it to the bottom plate: its
* units and its wiring. The ratio is C(b) / C(a) from the two currents.

* caparray_s, b:a nominal 4:4
Vbot1 bot1 0 dc 0 ac 1
Va1 a1 0 dc 0
Vb1 b1 0 dc 0
X1 a1 b1 bot1 0 caparray_s

* caparray_m, b:a nominal 12:8
Vbot2 bot2 0 dc 0 ac 1
Va2 a2 0 dc 0
Vb2 b2 0 dc 0
X2 a2 b2 bot2 0 caparray_m

* caparray_l, b:a nominal 24:12
Vbot3 bot3 0 dc 0 ac 1
Va3 a3 0 dc 0
Vb3 b3 0 dc 0
X3 a3 b3 bot3 0 caparray_l

.control
* One frequency, far below any wiring pole
ac lin 1 1meg 1meg
* Divide each measured ratio by its nominal ratio
let ratio_err_pct = (mag(i(Vb1)) / mag(i(Va1)) / (4 / 4) - 1) * 100
print ratio_err_pct
let ratio_err_pct = (mag(i(Vb2)) / mag(i(Va2)) / (12 / 8) - 1) * 100
print ratio_err_pct
let ratio_err_pct = (mag(i(Vb3)) / mag(i(Va3)) / (24 / 12) - 1) * 100
print ratio_err_pct
.endc
.end
