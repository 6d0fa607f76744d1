Buffer unity-gain frequency against gm1 over 2 pi Cc
* The openloop bench's setup at one common mode: a DC servo on inn holds the
* output at 0.6 V, 5 pF load, AC on inp. The operating point gives gm of the
* input device XA and of the output devices XOP and XON. The .ac gives the
* unity-gain crossing, and there the shifted pair's differential input over
* v(inp) and the swing of gp over that of gn. It also gives the Miller
* capacitance that the circuit shows at 100 kHz, gm1 |v(vip) - v(vin)| over
* 2 pi f |v(out)|. Two plates of the drawn Miller size, each alone on its own
* source, give the drawn capacitance at the corner's cap section.

.param vcm=0.6 vmid=0.6
.param plate_p_w=21.5u plate_p_l=21.5u plate_n_w=21.5u plate_n_l=21.5u

Vdd vdd 0 {vdd}
Ib vdd ibias 1u
Vp inp 0 dc {vcm} ac 1
X1 inp inn out ibias vdd 0 buffer
Cl out 0 5p

* Servo: inn = vcm + (out - vmid), filtered
Vmid mid 0 {vmid}
Es servo 0 out mid 1
Rs servo filtered 1G
Cs filtered 0 1
Vn inn shifted {vcm}
En shifted 0 filtered 0 1

* Drawn Miller plates, apart from the buffer
Vplate_p plate_p 0 dc 0 ac 1
Xplate_p plate_p 0 cap_cmim w={plate_p_w} l={plate_p_l}
Vplate_n plate_n 0 dc 0 ac 1
Xplate_n plate_n 0 cap_cmim w={plate_n_w} l={plate_n_l}

.control
op
let gm_input = @n.x1.xfold.xa.nsg13_lv_pmos[gm]
let gm_output_p = @n.x1.xoutput.xop.nsg13_lv_pmos[gm]
let gm_output_n = @n.x1.xoutput.xon.nsg13_lv_nmos[gm]
let load_f = @cl[capacitance]
print gm_input gm_output_p gm_output_n load_f
ac dec 50 1 1e9
* Each meas prints its own figure line
meas ac ugb_hz when vdb(out)=0 fall=1
let adapter = mag((v(x1.vip) - v(x1.vin)) / v(inp))
let gates = mag(v(x1.gp) / v(x1.gn))
let miller = op1.gm_input * mag(v(x1.vip) - v(x1.vin)) / (2 * pi * frequency * mag(v(out)))
let plate_p = abs(imag(i(vplate_p))) / (2 * pi * frequency)
let plate_n = abs(imag(i(vplate_n))) / (2 * pi * frequency)
meas ac adapter_ratio find adapter at=ugb_hz
meas ac gate_ratio find gates at=ugb_hz
meas ac miller_f find miller at=100k
meas ac plate_p_f find plate_p at=1meg
meas ac plate_n_f find plate_n at=1meg
.endc
.end
