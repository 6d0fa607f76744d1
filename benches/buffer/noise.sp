Buffer output noise in unity gain
* Output noise from 1 kHz to 100 MHz at inputs of 0.05, 0.6 and 1.15 V, so
* that both adapter modes and the largest shift current are covered.
* ngspice's onoise_total is already the rms value in V.

.param vcm=0.6
Vdd vdd 0 {vdd}
Ib vdd ibias 1u
Vin inp 0 dc {vcm} ac 1
X1 inp out out ibias vdd 0 buffer
Cl out 0 5p

.control
foreach level 0.05 0.6 1.15
  alterparam vcm = $level
  reset
  noise v(out) Vin dec 40 1k 100meg
  setplot noise2
  let out_rms_uv = onoise_total * 1e6
  echo "input $level V"
  print out_rms_uv
  destroy all
end
.endc
.end
