Buffer input pair drive during the slew steps
* The steps of the slew bench are applied to one copy of the buffer, wired
* from its own subcircuits in the order of the top cell. Zero-volt probes
* sit between the tail device's drain and the pair's sources and in each
* pair drain, between the pair and the folding nodes.
*
* Each slope runs from the output's 0.3 V crossing to its 0.9 V crossing.
* For the rising edge, then the falling edge, the deck prints
* tail_keep_pct, the tail's least current during the slope as a share of
* its current at rest 10 ns before the edge, and off_share_pct, the
* greatest share of the tail current that the pair's off device carries
* during the slope. The off device is whichever drain carries less at each
* instant, so no side is named.
*
* The cell itself runs beside the copy on the same input, since signoff
* needs an instance of it, and its output at the copy's crossings is
* echoed so that the two can be compared.

.param low=0.1 high=1.1 rise_at=2u fall_at=5u edge=1n

Vdd vdd 0 {vdd}
Ib vdd ibias 1u
Vin inp 0 pwl(0 {low} {rise_at} {low} {rise_at+edge} {high} {fall_at} {high} {fall_at+edge} {low})
Cl out 0 5p

* Buffer copy in unity gain
Xbias ibias vbp vcn vcp vdd 0 bias
Xvref vref vdd 0 vref_divider
Xamplifier vip vin inp out vref gx vbp vdd 0 error_amplifier
Xadapter inp out vip vin gx ibias vdd 0 adapter
Xpair vip vin pair_out pair_diode pair_tail input_pair
Xfold tail fold_out fold_diode gp gn vbp vcn vcp vdd 0 folded_cascode
Xoutput gp gn out vbp ibias vdd 0 class_ab_output
Xcompensation gp gn out 0 compensation

* Probes, each positive in the direction of its current
Vtail tail pair_tail 0
Vdrain_out pair_out fold_out 0
Vdrain_diode pair_diode fold_diode 0

* Cell beside the copy
Ibc vdd ibias_cell 1u
Xcell inp out_cell out_cell ibias_cell vdd 0 buffer
Clc out_cell 0 5p

.control
tran 0.5n 8u

* Settled levels before each edge
meas tran start_v find v(out) at=1.99u
meas tran top_v find v(out) at=4.99u
meas tran start_early find v(out) at=1.79u
meas tran top_early find v(out) at=4.79u
if abs(start_v - 0.1) > 0.05
  echo "drive: the output sits at $&start_v V before the rising edge, not within 50 mV of 0.1 V"
  quit 1
end
if abs(top_v - 1.1) > 0.05
  echo "drive: the output sits at $&top_v V before the falling edge, not within 50 mV of 1.1 V"
  quit 1
end
if abs(start_v - start_early) > 1m
  echo "drive: the output still moves before the rising edge, from $&start_early V to $&start_v V in 200 ns"
  quit 1
end
if abs(top_v - top_early) > 1m
  echo "drive: the output still moves before the falling edge, from $&top_early V to $&top_v V in 200 ns"
  quit 1
end

* Slope windows, preset to -1, which a failed crossing leaves in place
let rise_low = -1
let rise_high = -1
let fall_high = -1
let fall_low = -1
meas tran rise_low when v(out)=0.3 rise=1 from=2u to=5u
meas tran rise_high when v(out)=0.9 rise=1 from=2u to=5u
meas tran fall_high when v(out)=0.9 fall=1 from=5u to=8u
meas tran fall_low when v(out)=0.3 fall=1 from=5u to=8u
if rise_low < 0 | rise_high < 0 | fall_high < 0 | fall_low < 0
  echo "drive: the output does not cross 0.3 V and 0.9 V on both edges"
  quit 1
end

* Probe currents
let tail_current = i(vtail)
let drain_out = i(vdrain_out)
let drain_diode = i(vdrain_diode)
let off_current = (drain_out + drain_diode - abs(drain_out - drain_diode)) / 2
let off_share = 100 * off_current / tail_current
let net_current = abs(drain_out - drain_diode)

* Tail at rest before each edge
meas tran rise_rest find tail_current at=1.99u
meas tran fall_rest find tail_current at=4.99u
if rise_rest <= 0 | fall_rest <= 0
  echo "drive: the tail current at rest is not positive, so the tail probe is not in the tail"
  quit 1
end

* Rising edge
meas tran rise_least min tail_current from=$&rise_low to=$&rise_high
meas tran rise_off max off_share from=$&rise_low to=$&rise_high
meas tran rise_net avg net_current from=$&rise_low to=$&rise_high
let tail_keep_pct = 100 * rise_least / rise_rest
let off_share_pct = rise_off
print tail_keep_pct
print off_share_pct
let net_ua = rise_net * 1e6
echo "drive: rising slope, first-stage net current $&net_ua uA on average"
meas tran cell_low find v(out_cell) at=$&rise_low
meas tran cell_high find v(out_cell) at=$&rise_high
echo "drive: rising slope, the cell's output at $&cell_low V and $&cell_high V where the copy crosses 0.3 V and 0.9 V"

* Falling edge
meas tran fall_least min tail_current from=$&fall_high to=$&fall_low
meas tran fall_off max off_share from=$&fall_high to=$&fall_low
meas tran fall_net avg net_current from=$&fall_high to=$&fall_low
let tail_keep_pct = 100 * fall_least / fall_rest
let off_share_pct = fall_off
print tail_keep_pct
print off_share_pct
let net_ua = fall_net * 1e6
echo "drive: falling slope, first-stage net current $&net_ua uA on average"
meas tran cell_high find v(out_cell) at=$&fall_high
meas tran cell_low find v(out_cell) at=$&fall_low
echo "drive: falling slope, the cell's output at $&cell_high V and $&cell_low V where the copy crosses 0.9 V and 0.3 V"
.endc
.end
