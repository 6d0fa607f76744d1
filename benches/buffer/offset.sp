Buffer input offset in unity gain
* The input sits at {vcm}. The figure is the output minus the input, so a
* mismatch sample that pulls the output up reads positive.

.param vcm=0.6

Vdd vdd 0 {vdd}
Ib vdd ibias 1u
Vin inp 0 {vcm}
X1 inp out out ibias vdd 0 buffer
Cl out 0 5p

.control
op
let vos_mv = (v(out) - v(inp)) * 1e3
print vos_mv
.endc
.end
