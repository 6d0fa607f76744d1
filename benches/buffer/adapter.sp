Buffer input adapter, common-mode settling and loop gain
* Settling: both inputs of one buffer jump together through the four
* common-mode jumps of the slew bench's steps, 0.1 to 0.6, 0.6 to 1.1,
* 1.1 to 0.6 and 0.6 to 0.1 V, with 1 ns edges, 2 us apart. Each jump
* prints cm_settle_ns, the time from the end of the edge until the shifted
* common mode (vip + vin) / 2 stays within 10 mV of its value at the end of
* the hold. A common mode that still moves by more than 0.5 mV in the last
* 1 us of a hold voids the run, since its end value is not final.
*
* Loop gain: a second copy is wired from the buffer's own subcircuits, in
* the order of the top cell, with the error amplifier's two inputs taken
* off vip and vin through a probe on each. The probes inject together, so
* they measure the common-mode loop. Copy A injects a voltage, copy B a
* current, and Middlebrook's double-injection formula gives the loop gain.
* cm_pm_deg is printed at inputs of 0.05, 0.2, 1.0 and 1.15 V.

.param vcm=0.6

Vdd vdd 0 {vdd}

* Settling copy
Ist vdd ibias_s 1u
Vst in_s 0 pwl(0 0.1 2u 0.1 2.001u 0.6 4u 0.6 4.001u 1.1 6u 1.1 6.001u 0.6 8u 0.6 8.001u 0.1 10u 0.1)
Xs in_s in_s out_s ibias_s vdd 0 buffer
Cls out_s 0 5p

* Loop copy A, voltage injection: v(ea_p_a) - v(vip_a) = 1, same on vin
Iba vdd ibias_a 1u
Vca in_c 0 {vcm}
Xbias_a ibias_a vbp_a vcn_a vcp_a vdd 0 bias
Xvref_a vref_a vdd 0 vref_divider
Xamplifier_a ea_p_a ea_n_a in_c in_c vref_a gx_a vbp_a vdd 0 error_amplifier
Xadapter_a in_c in_c vip_a vin_a gx_a ibias_a vdd 0 adapter
Xpair_a vip_a vin_a fold_out_a fold_diode_a tail_a input_pair
Xfold_a tail_a fold_out_a fold_diode_a gp_a gn_a vbp_a vcn_a vcp_a vdd 0 folded_cascode
Xoutput_a gp_a gn_a out_a vbp_a ibias_a vdd 0 class_ab_output
Xcompensation_a gp_a gn_a out_a 0 compensation
Cla out_a 0 5p
Vpa ea_p_a vip_a dc 0 ac 1
Vna ea_n_a vin_a dc 0 ac 1

* Loop copy B, current injection into vip and vin
Ibb vdd ibias_b 1u
Xbias_b ibias_b vbp_b vcn_b vcp_b vdd 0 bias
Xvref_b vref_b vdd 0 vref_divider
Xamplifier_b ea_p_b ea_n_b in_c in_c vref_b gx_b vbp_b vdd 0 error_amplifier
Xadapter_b in_c in_c vip_b vin_b gx_b ibias_b vdd 0 adapter
Xpair_b vip_b vin_b fold_out_b fold_diode_b tail_b input_pair
Xfold_b tail_b fold_out_b fold_diode_b gp_b gn_b vbp_b vcn_b vcp_b vdd 0 folded_cascode
Xoutput_b gp_b gn_b out_b vbp_b ibias_b vdd 0 class_ab_output
Xcompensation_b gp_b gn_b out_b 0 compensation
Clb out_b 0 5p
Vpb ea_p_b vip_b dc 0
Vnb ea_n_b vin_b dc 0
Ipb 0 vip_b dc 0 ac 1
Inb 0 vin_b dc 0 ac 1

.control
set units = degrees
* Settling of the four jumps
tran 1n 10u
let cm = (v(xs.vip) + v(xs.vin)) / 2
let starts = vector(4)
let starts[0] = 2.001u
let starts[1] = 4.001u
let starts[2] = 6.001u
let starts[3] = 8.001u
let index = 0
while index < 4
  let start = starts[index]
  let stop = start + 1.99u
  meas tran final find cm at=$&stop
  * Void the run where the common mode still moves at the end of the hold
  let earlier_time = stop - 1u
  meas tran earlier find cm at=$&earlier_time
  let drift = abs(final - earlier)
  if drift > 0.5m
    echo "adapter: the common mode moved $&drift V in the last 1 us of a hold"
    quit 1
  end
  let deviation = abs(cm - final)
  meas tran last_out when deviation=0.01 cross=last from=$&start to=$&stop
  let cm_settle_ns = (last_out - start) * 1e9
  print cm_settle_ns
  let index = index + 1
end
destroy all

* Common-mode loop gain at four inputs
let levels = vector(4)
let levels[0] = 0.05
let levels[1] = 0.2
let levels[2] = 1.0
let levels[3] = 1.15
let index = 0
while index < 4
  let level = levels[index]
  alterparam vcm = $&level
  reset
  ac dec 40 1 1e9
  * The loop side is vip and vin, the error amplifier's side ea_p and ea_n
  let tv = -(v(vip_a) + v(vin_a)) / (v(ea_p_a) + v(ea_n_a))
  let into_amplifier = -(i(Vpb) + i(Vnb))
  let ti = -(into_amplifier - 2) / into_amplifier
  let loop_gain = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop_gain)
  let loop_phase = cph(loop_gain)
  meas ac crossing_hz when loop_db=0 fall=1
  meas ac crossing_phase find loop_phase at=crossing_hz
  let cm_pm_deg = 180 + crossing_phase
  echo "input $&level V, common-mode loop crossing at $&crossing_hz Hz"
  print cm_pm_deg
  destroy all
  let index = index + 1
end
.endc
.end
