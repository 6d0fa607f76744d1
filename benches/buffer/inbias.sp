Buffer input current in unity gain
* The input sweeps the common-mode grid. The current into inp is the
* current out of the input source, whose sign flips across Vref, so the
* figure is the largest magnitude.

Vdd vdd 0 {vdd}
Ib vdd ibias 1u
Vin inp 0 0.6
X1 inp out out ibias vdd 0 buffer
Cl out 0 5p

.control
dc Vin 0.05 1.15 0.1
let iin_na = -i(Vin) * 1e9
let points = length(iin_na)
if points <> 12
  echo "inbias: the sweep gave $&points points, not 12"
  quit 1
end
print v(inp) iin_na
let iin_max_na = vecmax(abs(iin_na))
print iin_max_na
.endc
.end
