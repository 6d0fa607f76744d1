Vref divider bars at the buffer's node voltages
* The test includes cells/buffer.spice and a file that sets vref to the
* buffer's v(x1.vref). Vtop feeds the upper bar alone, and Vmiddle makes
* up what the lower bar takes beyond it. The filter plate carries no
* current at an operating point.
Vtop top 0 {vdd}
Vmiddle middle 0 {vref}
X1 middle top 0 vref_divider
.control
op
let upper_ua = -i(Vtop) * 1e6
let lower_ua = (-i(Vtop) - i(Vmiddle)) * 1e6
let upper_kohm = (v(top) - v(middle)) / upper_ua * 1e3
let lower_kohm = v(middle) / lower_ua * 1e3
print upper_ua
print lower_ua
print upper_kohm
print lower_kohm
.endc
.end
