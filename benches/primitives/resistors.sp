rppd resistor array ratio bench
* Each resistor of each array has {vdd} across it, from its port 1 to its
* port 2 at ground, with the substrate ring at ground. Its resistance is the
* voltage over the current drawn, wiring to the port labels included. Each
* ratio is b over a, judged against the ratio of unit counts.
*
* | Cell       | a              | b                   | Nominal b/a |
* | resarray_s | 2 in series    | 4 in series         | 2           |
* | resarray_m | 2 in series    | 2 in parallel       | 0.25        |
* | resarray_l | 8 in series    | 8 in series         | 1           |

* resarray_s
X1 a1_1 0 b1_1 0 0 resarray_s
Va1 a1_1 0 {vdd}
Vb1 b1_1 0 {vdd}

* resarray_m
X2 a1_2 0 b1_2 0 0 resarray_m
Va2 a1_2 0 {vdd}
Vb2 b1_2 0 {vdd}

* resarray_l
X3 a1_3 0 b1_3 0 0 resarray_l
Va3 a1_3 0 {vdd}
Vb3 b1_3 0 {vdd}

.control
op
* Resistances in Ohm, then each ratio's error against its unit counts
let ra1 = v(a1_1) / -i(Va1)
let rb1 = v(b1_1) / -i(Vb1)
let ratio_err_pct = (rb1 / ra1 / 2 - 1) * 100
print ratio_err_pct
let ra2 = v(a1_2) / -i(Va2)
let rb2 = v(b1_2) / -i(Vb2)
let ratio_err_pct = (rb2 / ra2 / 0.25 - 1) * 100
print ratio_err_pct
let ra3 = v(a1_3) / -i(Va3)
let rb3 = v(b1_3) / -i(Vb3)
let ratio_err_pct = (rb3 / ra3 / 1 - 1) * 100
print ratio_err_pct
* Resistances for the record, not judged
echo "resistances_ohm: $&ra1 $&rb1 $&ra2 $&rb2 $&ra3 $&rb3"
.endc
.end
