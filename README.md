# wrasse

wrasse is a Python library of matched-layout primitives for IHP SG13G2 and of the microwatt front-end blocks that are built from them. The first block is a rail-to-rail buffer for a 10-bit, 1 MS/s sample-and-hold. This release holds the guard rings, the PMOS differential pairs, the mirror arrays and the rppd and cap_cmim arrays, the layout check that proves their matching structure, the grid router that joins them and a routed test cell, a script that measures two kit rules on every signed-off layout, the buffer's sizing from equations and the kit's own devices, and the rail-to-rail buffer's transistor netlist with its benches of the binding rows.

## Set-up

On a fresh machine, from the repository's root, you need two commands.

| Job | Command |
|---|---|
| Build every layout and netlist and sign off the primitives and the buffer | `make signoff` |
| Run the tests | `make test` |

Both install what they use first (`.ci/setup`): the Debian packages `make`, `patch` and `python3-venv`, and the PyPI packages numpy, scipy, sympy, spicelib, pytest and klayout in `.venv`. Every package that the project names is served by its registry, so none is replaced. The sizing runs ngspice through spicelib with two changes. spicelib starts ngspice with `-D ngbehavior=kiltpsa`, which reads the kit's `.lib` sections as plain includes, so the project's runner turns that mode off. Each sizing worker also sets `PDK=ihp-sg13g2` itself, since spicelib hands ngspice the caller's environment, where `PDK` may name another kit.

The machine must also give you these tools, which no registry serves.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's benches |
| KLayout (`klayout`) | draws the layouts with the kit's SG13_dev PCells |
| ngspice | the tests' own simulations and the sizing's gm/ID tables |
| Magic and Netgen | used by `signoff` |
| IHP SG13G2 under `$PDK_ROOT` | the only process kit used |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.

## Cells

| Cell | Contents | Ports |
|---|---|---|
| `ring_sub_s`, `ring_sub_m`, `ring_sub_l` | closed ptap ring around a 10 x 5, 30 x 15 or 60 x 30 um opening | `sub` |
| `ring_nwell_s`, `ring_nwell_m`, `ring_nwell_l` | closed ntap ring in n-well, same openings | `w` |
| `pair_id_s`, `pair_id_m`, `pair_id_l` | interdigitated PMOS pair in one row | `d1 d2 g1 g2 s w` |
| `pair_cc_s`, `pair_cc_m`, `pair_cc_l` | common-centroid PMOS pair over two rows | `d1 d2 g1 g2 s w` |
| `mirror_n_s`, `mirror_n_m`, `mirror_n_l` | NMOS mirror array, reference and two outputs | `dr d1 d2 g s sub` |
| `mirror_p_s`, `mirror_p_m`, `mirror_p_l` | PMOS mirror array, reference and two outputs | `dr d1 d2 g s w` |
| `resarray_s`, `resarray_m`, `resarray_l` | rppd array, two ratioed resistors | `a1 a2 b1 b2 sub` |
| `caparray_s`, `caparray_m`, `caparray_l` | cap_cmim array, two ratioed capacitors on one bottom plate | `a b bot sub` |
| `route_demo` | a mirror, a pair and a mirror joined by the router, `inp` shielded | `vdd gnd ibias bias_out inp inn out sink` |
| `buffer` | the rail-to-rail unity-gain buffer, a schematic until its layout is drawn | `inp inn out ibias vdd vss` |

The primitives and their benches are described in `doc/primitives.md`, the router and `route_demo` in `doc/router.md`, and the buffer, its benches and its results in `doc/buffer.md`. `make check-layout` runs the layout check, `python3 -m wrasse.check.layout`, on every built primitive: a closed guard ring around every device group, a dummy at both ends of every row and coincident centroids of every matched group. `make check-rules` runs `python3 -m wrasse.check.rules` on every signed-off cell, which measures the kit's latch-up rule `LU.b` and its wide-line spacing rules beside the kit's DRC deck.

## Sizing

`make sizing` predicts the drawn buffer from equations. It builds gm/ID tables of both kit devices at the seven corners of the specification in `build/sizing/`, predicts every binding row and budget rule of the design in `wrasse/sizing/chosen.py`, maps the same circuit scaled over shift resistance, Vref, Cc and output current, and writes `build/sizing/buffer.json` and the report `doc/sizing.md`. The report is generated and committed, and CI fails when a fresh build differs from it. The buffer's benches measure the design, and `doc/sizing.md` compares the model's predictions with them. Its section Closure records the three attempts at closing every binding row.

## Buffer

`cells/buffer.spice` is written by `make cells` from the device table `wrasse/sizing/chosen.py`, and `make netlists` fails when it differs from a fresh build. `signoff run signoff/buffer.toml` runs the benches of `benches/buffer/` on it at seven corners, and plants the buffer's two faults, `cc_quarter` and `tail_w_quarter`, which must fail the phase margin and the falling slew. `make studies` runs four studies that `doc/buffer.md` quotes: the branch currents at the ff corners, the folding stage's balance at zero mismatch, the plot of the slew waveforms in `doc/buffer_slew.svg`, and the feedforward capacitor's small-step settling. The last one exits with an error while its rule misses at ff_hot, as `signoff/pending` lists. `make proof` holds the UGB predicted by a two-pole, one-zero model of the operating point and the drawn values against the `.ac` of the netlist at every corner and writes the generated `doc/buffer_ugb_proof.md`. It exits with an error while a point misses the 25% tolerance, and `tests/test_ugb_proof.py` fails when the committed report differs from a fresh run. `make offset-shares` runs the `offset` bench on 300 samples at every corner and both inputs, on the whole netlist and with mismatch in each device group alone, and writes each group's share of the offset variance to the generated `doc/buffer_offset_shares.md`, which is left out of CI. Its 50,414 ngspice runs took 72 minutes on five workers (`make offset-shares WORKERS=5`, 333 minutes of processor time), so about three hours on the default two, and 38 minutes on eight workers in a clean clone, where it wrote the committed pages unchanged.

## Layout

| Path | Contents |
|---|---|
| `wrasse/` | the package: `pdk.py`, `primitives/`, `route/`, `netlist/`, `check/`, `sizing/`, `study/`, `proof/`, `spice.py` |
| `layout/primitives.py` | draws every primitive, run as `klayout -zz -r layout/primitives.py` |
| `layout/route_demo.py` | routes `route_demo`, run as `klayout -zz -r layout/route_demo.py` |
| `cells/` | generated schematics (`make cells` rewrites them) |
| `benches/primitives/` | ngspice benches that `signoff` runs on the extracted cells |
| `benches/buffer/` | the buffer's benches, in `study/` the decks of its studies and in `proof/` that of the UGB proof |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `tests/` | pytest, with own inputs in `tests/cases/` |
| `doc/` | the primitives', the router's and the buffer's description, the generated sizing report and UGB proof, and the design-review table |
