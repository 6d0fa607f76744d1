# Primitives

## Design

Every primitive is drawn by a function in `wrasse.primitives` from the kit's SG13_dev PCells and own shapes, inside its guard ring. `layout/primitives.py` draws the signed-off cells into `build/gds/`, and `python3 -m wrasse.netlist` writes their schematics into `cells/` from the same sizes.

### Guard rings

A ring is a closed strip of diffusion, contacts and Metal1 around a box. The substrate ring is a ptap (pSD over the diffusion), and the n-well ring is an ntap in an n-well that covers the ring and its opening. The pin is a labelled Metal1 shape at the middle of the bottom strip.

| Cell | Opening (um) | Strip (um) | Port |
|---|---|---|---|
| `ring_sub_s`, `ring_nwell_s` | 10 x 5 | 0.6 | `sub` or `w` |
| `ring_sub_m`, `ring_nwell_m` | 30 x 15 | 1.0 | `sub` or `w` |
| `ring_sub_l`, `ring_nwell_l` | 60 x 30 | 1.0 | `sub` or `w` |

### Pairs

Each row is one pmos PCell. Its fingers form units of two that share a drain, and neighbouring units share a source. One dummy finger ends each row on both sides, and its gate is tied to the outer source column, so a dummy is off and fully shorted to the source. Gates are contacted above the diffusion and reach two Metal2 gate buses through Metal1 stubs. Drain and source columns reach three Metal2 buses below the row. In the two-row pair, Metal1 straps on the left join the rows' buses, and the upper row swaps both the units and the bus order, so each device sees the same wiring.

The units of a row alternate A and B and are mirrored about the row's centre, so the centroids of A and B coincide in each row.

| Cell | Rows and units | Finger W x L (um) | Gate per side (um2) |
|---|---|---|---|
| `pair_id_s` | ABBA | 1.0 x 0.5 | 2 |
| `pair_id_m` | ABABBABA | 2.0 x 1.0 | 16 |
| `pair_id_l` | ABABABABBABABABA | 4.0 x 1.0 | 64 |
| `pair_cc_s` | AB over BA | 1.0 x 0.5 | 2 |
| `pair_cc_m` | ABBA over BAAB | 2.0 x 1.0 | 16 |
| `pair_cc_l` | ABABBABA over BABAABAB | 4.0 x 1.0 | 64 |

`pair_cc_m` is the size class of the buffer's input pair.

| Port | Description |
|---|---|
| `g1`, `d1` | gate and drain of device A |
| `g2`, `d2` | gate and drain of device B |
| `s` | common source |
| `w` | n-well ring and bulk |

### Mirror arrays

A mirror array holds a reference R and two outputs O1 and O2 on one gate and one source, in rows built like the pairs' rows, with one gate bus above each row and a drain bus for each member below. A one-row array mirrors its units about the row's centre. A two-row array repeats the row reversed above it, so every member's centroid lies at the middle. The NMOS arrays sit in a substrate ring and the PMOS arrays in an n-well ring.

| Cell | Units R, O1, O2 per row | Rows | Finger W x L (um) | Ratios O1 and O2 | Reference in the bench |
|---|---|---|---|---|---|
| `mirror_n_s`, `mirror_p_s` | 2, 2, 4 | 1 | 1.0 x 2.0 | 1 and 2 | 1 uA |
| `mirror_n_m`, `mirror_p_m` | 1, 2, 4 | 2 | 2.0 x 2.0 | 2 and 4 | 2 uA |
| `mirror_n_l`, `mirror_p_l` | 1, 4, 4 | 2 | 4.0 x 4.0 | 4 and 4 | 4 uA |

The large size gives each output 256 um2 of gate, the size class of the adapter's shift sinks.

| Port | Description |
|---|---|
| `dr` | reference drain |
| `d1`, `d2` | output drains |
| `g` | common gate |
| `s` | common source |
| `sub` or `w` | the ring, bulk of the NMOS or PMOS devices |

### Resistor arrays

A resistor array is one row of vertical rppd bars from the kit's PCell, all of one width and length, in a substrate ring. The bars of the two resistors a and b are spread evenly over each half of the row and mirrored about its centre, so their centroids coincide. A dummy bar ends the row on both sides, with both heads tied to the ring. Metal1 stubs and Metal2 tracks above and below the row join the bars of each branch in series, and the branch ends join in parallel at the ports.

| Cell | Row | Bar W x L (um) | a | b | Nominal b/a |
|---|---|---|---|---|---|
| `resarray_s` | babbab | 1.0 x 4.0 | 2 bars in series | 4 bars in series | 2 |
| `resarray_m` | abba | 1.0 x 20.0 | 2 bars in series | 2 bars in parallel | 0.25 |
| `resarray_l` | ababababbabababa | 1.0 x 26.25 | 8 bars in series | 8 bars in series | 1 |

The large size holds the adapter's two shift resistors, about 54.5 kOhm each by the kit model's equations at tt.

| Port | Description |
|---|---|
| `a1`, `a2` | ends of resistor a |
| `b1`, `b2` | ends of resistor b |
| `sub` | the substrate ring, the bars' bulk |

### Capacitor arrays

A capacitor array is a grid of square cap_cmim units from the kit's PCell, with a ring of dummy units around the active ones. Each active column holds units of one capacitor, so every column has the same top-plate wiring and the wiring capacitance follows the unit count. The column pattern is symmetric, so the centroids of a and b coincide. The active units share one Metal5 bottom plate. The dummies sit on a Metal5 frame that is tied to their top plates and, at its four corners, to the substrate ring. TopMetal1 bridges join the units of a column, and TopMetal2 lanes take column a up to its bus and column b down to its own.

| Cell | Unit side (um) | Active rows | Columns | Units a and b | Nominal b/a |
|---|---|---|---|---|---|
| `caparray_s` | 5 | 2 | ABBA | 4 and 4 | 1 |
| `caparray_m` | 8 | 4 | BABAB | 8 and 12 | 1.5 |
| `caparray_l` | 10 | 6 | BABBAB | 12 and 24 | 2 |

| Port | Description |
|---|---|
| `a`, `b` | top plates of capacitors a and b |
| `bot` | the shared bottom plate |
| `sub` | the substrate ring and the dummies |

## Layout check

`python3 -m wrasse.check.layout GDS ...` reads each layout and traces its nets through the drawn layers, named by the pin labels. It finds every gate over diffusion, rppd bar and MIM unit, and groups the devices of one kind inside one innermost tap ring. It prints one line for each rule and cell.

| Rule | Passes when |
|---|---|
| `devices` | the cell holds at least one device and every pin label lies on its metal |
| `ring` | the innermost ring around every group is a closed tap ring whose Metal1 is one closed polygon with contacts on all four sides. It is an ntap ring for a PMOS group and a ptap ring for an NMOS group, so a PMOS group that only an outer ptap ring encloses fails. An rppd or MIM group may sit in a ring of either kind |
| `dummies` | both ends of every finger row, bar row and unit row are dummies, with all terminals on one net |
| `centroids` | in every group of two or more members, the area-weighted centroids of all members lie within one grid step (5 nm) of each other |

A member is a finger set with one gate net and one set of diffusion nets, or a chain of bars or units between the same labelled nets. A missing or unreadable file and a cell with no devices fail. `make check-layout` runs the check with `--primitives build/gds` on every catalogued cell. A standalone ring cell holds no device, so only its ring is judged there, by the same ring rule that `tests/test_ring.py` uses.

## Kit-rule check

`python3 -m wrasse.check.rules GDS ...` measures two kit rules on each layout, beside the kit's DRC deck, and prints one line for each rule and cell with the measured figure and where it lies. `make check-rules` runs it with `--primitives build/gds` on every signed-off cell, `route_demo` included. A missing, unreadable or garbled file, a file without exactly one top cell and a missing kit fail.

| Rule | Passes when |
|---|---|
| `LU.b` | every point of N+ diffusion outside a well lies within 20 um of a p+ substrate tie |
| `M1.e` | Metal1 lines keep 0.22 um from a line wider than 0.3 um over a parallel run above 1 um |
| `M2.e` to `M5.e` | the same with 0.24 um beside a line wider than 0.39 um |
| `M1.f` to `M5.f` | 0.6 um beside a line wider than 10 um over a run above 10 um |
| `TM2.bR` | 5 um on TopMetal2 beside a line wider than 5 um over a run above 50 um, inductor areas aside |

The values come from the kit's rule file, and `TM2.bR`, which that file lacks, from the deck's own rule file. Where both hold a value they must agree. N+ and ties are derived as the deck derives them. The tie distance is measured to a 512-sided polygon inside each circle, so a diagonal distance reads up to 2 nm high, which errs towards failing.

The check is stricter than the deck in two places, both seen on the cases of `tests/cases/rule_cases.py`. The deck measures each metal against only the wide part of itself, so two wide lines that face each other are never flagged. A `signoff run` with only drc on the case of two 0.4 um Metal2 lines 0.235 um apart over 5 um passed it, while the case of a 0.2 um line beside a 0.4 um one failed `M2.e`. The check adds the wide-to-wide spacing. The deck's `LU.b` flags an N+ shape only when no part of it lies near a tie, while the check takes the farthest part of every shape, as the rule is written. The check also does not see a line between two wide lines for the wide-to-wide part, which matters only for `M1.f`, and no case covers it.

`tests/test_rules.py` holds the check to a hand measurement on `mirror_n_s`. Its row's N+ spans y 0 to 1 um inside a tie opening from y -4.2 to 2.8 um, so the farthest N+ point is 2.8 um from the top strip, and the check reads 2.800 um.

## Mirror bench

`benches/primitives/mirrors.sp` diode-connects each reference and feeds it the current in the table above. A follower source holds both outputs at the reference's drain voltage. The bench prints `ratio_err_pct`, the output current over the nominal ratio times the reference current, less one, in percent, once for each output. `tests/test_mirrors.py` draws O2 of `mirror_n_s` and `mirror_p_s` 1% wide in a schematic case and expects the figure to move by about +1%. It moves by +1.04% for NMOS and +0.89% for PMOS at tt.

## Resistor bench

`benches/primitives/resistors.sp` puts vdd across each resistor of each array, from its port 1 to its port 2 at ground, with the ring at ground. Each resistance is the voltage over the current drawn, wiring to the port labels included. The bench prints `ratio_err_pct`, b over a divided by the nominal ratio, less one, in percent, once for each array.

`tests/test_resistors.py` holds the bench to two hand calculations. On the schematics, a series resistor of 0.6% of b or of a on `resarray_s` moves its figure by +0.6% or -0.6%. On the extraction, a nodal solve of the extracted wiring resistors and of each bar by the kit model's equations gives -0.0222% for `resarray_s` at tt, where the bench on the same netlist gives -0.0238%. The bench runs at vdd, where the bars' field terms, which the hand calculation leaves out, add the rest.

## Capacitor bench

`benches/primitives/capacitors.sp` drives the shared bottom plate of each array with 1 V AC at 1 MHz and holds both top plates at AC ground, as the virtual ground of a switched-capacitor stage holds them. Each top plate's current then measures its units and the wiring that couples it to the bottom plate. The bench prints `ratio_err_pct`, C(b) over C(a) divided by the nominal ratio, less one, in percent, once for each array.

`tests/test_capacitors.py` holds the bench to two hand calculations. On the schematics, a capacitor of 1.1% of a's or b's units added to that plate of `caparray_s` moves its figure by -1.1% or +1.1%. On the extraction of `caparray_s`, each plate's units by the kit model's area and perimeter terms plus its extracted capacitance to `bot` give 0.157%, and the bench on the same netlist gives the same figure. Capacitance from a top plate to `b`, `a` or `sub` carries no current in this bench, since all three sit at AC ground. It is 7.5 fF from `a` and 4.0 fF from `b` to `sub` on `caparray_s`, which a stage that drives its top plates would see.

## Offset bench

`benches/primitives/pairs.sp` feeds each extracted pair with 6 uA of tail, holds both drains at 0.2 V and `g1` at 0.3 V, and sweeps `g2` over 20 mV each side in 20 uV steps. It prints `vos_sys_uv`, which is v(g1) - v(g2) where the drain currents are equal, once for each pair, and `vos_mc_mv` for `pair_cc_m`. A positive offset means that device A needs a higher gate voltage than B for equal current.

`tests/test_pairs_bench.py` holds the bench to a hand calculation. It adds 100 Ohm to the source of device A of `pair_id_s`. At 3 uA a side the offset must move by -300 uV times the slope factor, and it moves by -348 uV at tt.

## Results

The run `signoff run signoff/primitives.toml` of this release gave these figures on the extracted cells, with parasitics "rc" for the pairs, mirrors and resistor arrays and "c" for the capacitor arrays.

| Row | Limit | Result |
|---|---|---|
| `pair_offset` (binding) | -200 to 200 uV | -0.8 to 8.6 uV over all seven corners |
| `pair_mismatch` (stretch) | 3 sigma within 3 mV | 2.08 mV from 30 samples at tt |
| `mirror_ratio` (binding) | -0.5 to 0.5 % | -0.067 to 0.007 % over all seven corners |
| `resistor_ratio` (binding) | -0.5 to 0.5 % | -0.026 to 0.002 % over all seven corners |
| `capacitor_ratio` (binding) | -1 to 1 % | -0.062 to 0.174 % over all seven corners |

The same run's `faults` check caught both planted layout faults and the router fault of `doc/router.md`. `make check-layout` passes on all 24 primitives and on `route_demo`. `make check-rules` passes on the same 25 cells. Its largest `LU.b` distance is 8.2 um, in `mirror_n_l`, and the Metal5 plates of the capacitor arrays stand exactly at the 0.6 um of `M5.f`.

The largest offset, 8.6 uV on `pair_id_s`, was not traced to its cause. The rings pass drc and pex. signoff's lvs refuses a cell with no device, so the rings' lvs items are pending with a `tool:` reason, and `tests/test_ring.py` checks instead that each ring is one closed, connected and labelled net.
