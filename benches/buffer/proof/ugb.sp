Buffer unity-gain frequency against the two-pole, one-zero prediction
* The openloop bench's setup at one common mode: a DC servo on inn holds the
* output at 0.6 V, 5 pF load, AC on inp. The operating point gives gm of the
* input device XA and of the output devices XOP and XON, and the gate
* capacitance of each output device (cgg with both overlaps). The .ac gives
* the unity-gain crossing, and there the shifted pair's differential input
* over v(inp) and the swing of gp over that of gn. It also gives the Miller
* capacitance that the circuit shows at 100 kHz, gm1 |v(vip) - v(vin)| over
* 2 pi f |v(out)|. Two plates and two nulling bars of the drawn sizes, each
* alone on its own source, give the drawn capacitance and resistance at the
* corner's cap and res sections. The proof sets every drawn size from the
* netlist, so the deck holds none of its own.

.param vcm=0.6 vmid=0.6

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

* Drawn nulling bars, apart from the buffer
Vbar_p bar_p 0 dc 0 ac 1
Xbar_p bar_p 0 0 rppd w={bar_p_w} l={bar_p_l}
Vbar_n bar_n 0 dc 0 ac 1
Xbar_n bar_n 0 0 rppd w={bar_n_w} l={bar_n_l}

.control
op
let gm_input = @n.x1.xpair.xa.nsg13_lv_pmos[gm]
let gm_output_p = @n.x1.xoutput.xop.nsg13_lv_pmos[gm]
let gm_output_n = @n.x1.xoutput.xon.nsg13_lv_nmos[gm]
let gate_p_f = @n.x1.xoutput.xop.nsg13_lv_pmos[cgg] + @n.x1.xoutput.xop.nsg13_lv_pmos[cgsol] + @n.x1.xoutput.xop.nsg13_lv_pmos[cgdol]
let gate_n_f = @n.x1.xoutput.xon.nsg13_lv_nmos[cgg] + @n.x1.xoutput.xon.nsg13_lv_nmos[cgsol] + @n.x1.xoutput.xon.nsg13_lv_nmos[cgdol]
let load_f = @cl[capacitance]
print gm_input gm_output_p gm_output_n gate_p_f gate_n_f load_f
ac dec 50 1 1e9
* Each meas prints its own figure line
meas ac ugb_hz when vdb(out)=0 fall=1
let adapter = mag((v(x1.vip) - v(x1.vin)) / v(inp))
let gates = mag(v(x1.gp) / v(x1.gn))
let miller = op1.gm_input * mag(v(x1.vip) - v(x1.vin)) / (2 * pi * frequency * mag(v(out)))
let plate_p = abs(imag(i(vplate_p))) / (2 * pi * frequency)
let plate_n = abs(imag(i(vplate_n))) / (2 * pi * frequency)
* Real part of each bar's impedance
let bar_p = real(-1 / i(vbar_p))
let bar_n = real(-1 / i(vbar_n))
meas ac adapter_ratio find adapter at=ugb_hz
meas ac gate_ratio find gates at=ugb_hz
meas ac miller_f find miller at=100k
meas ac plate_p_f find plate_p at=1meg
meas ac plate_n_f find plate_n at=1meg
meas ac bar_p_ohm find bar_p at=1meg
meas ac bar_n_ohm find bar_n at=1meg
.endc
.end
