Buffer supply current in unity gain
* The input sweeps the common-mode grid. ibias is drawn from the same
* supply, so the supply's current is the whole block's.

Vdd vdd 0 {vdd}
Ib vdd ibias 1u
Vin inp 0 0.6
X1 inp out out ibias vdd 0 buffer
Cl out 0 5p

.control
dc Vin 0.05 1.15 0.1
let idd_ua = -i(Vdd) * 1e6
let points = length(idd_ua)
if points <> 12
  echo "supply: the sweep gave $&points points, not 12"
  quit 1
end
let idd_max_ua = vecmax(idd_ua)
print idd_max_ua
.endc
.end
