Output gate capacitance from lone copies of XOP and XON
* The UGB proof deck's setup without AC on inp. Each copy's gate follows gp
* or gn and its drain follows out at DC, through ideal sources, and an AC
* source on its gate alone gives the capacitance that the gate loads. The
* test adds the two copies with the netlist's sizes before .control.

.param vcm=0.6 vmid=0.6

Vdd vdd 0 {vdd}
Ib vdd ibias 1u
Vp inp 0 dc {vcm}
X1 inp inn out ibias vdd 0 buffer
Cl out 0 5p

* Servo: inn = vcm + (out - vmid), filtered
Vmid mid 0 {vmid}
Es servo 0 out mid 1
Rs servo filtered 1G
Cs filtered 0 1
Vn inn shifted {vcm}
En shifted 0 filtered 0 1

* Copies' bias from the buffer's operating point
Egp gp_bias 0 x1.gp 0 1
Vgp gp_copy gp_bias dc 0 ac 1
Egn gn_bias 0 x1.gn 0 1
Vgn gn_copy gn_bias dc 0 ac 1
Eout out_copy 0 out 0 1

.control
op
ac dec 10 1k 10meg
let copy_p = abs(imag(i(vgp))) / (2 * pi * frequency)
let copy_n = abs(imag(i(vgn))) / (2 * pi * frequency)
meas ac copy_p_f find copy_p at=1meg
meas ac copy_n_f find copy_n at=1meg
.endc
.end
