Buffer supply rejection in unity gain
* AC on the supply at 1 Hz, the input a DC source. The rejection is the
* supply's AC over the output's, printed once for each common mode.

.param vcm=0.6

Vdd vdd 0 dc {vdd} ac 1
Ib vdd ibias 1u
Vin inp 0 {vcm}
X1 inp out out ibias vdd 0 buffer
Cl out 0 5p

.control
foreach level 0.2 0.6 1.0 1.1 1.15
  alterparam vcm = $level
  reset
  ac lin 1 1 1
  let psrr_dc_db = -20 * log10(mag(v(out)) / mag(v(vdd)))
  echo "common mode $level V"
  print psrr_dc_db
  destroy all
end
.endc
.end
