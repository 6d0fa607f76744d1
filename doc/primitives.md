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

## Mirror bench

`benches/primitives/mirrors.sp` diode-connects each reference and feeds it the current in the table above. A follower source holds both outputs at the reference's drain voltage. The bench prints `ratio_err_pct`, the output current over the nominal ratio times the reference current, less one, in percent, once for each output. `tests/test_mirrors.py` draws O2 of `mirror_n_s` and `mirror_p_s` 1% wide in a schematic case and expects the figure to move by about +1%. It moves by +1.04% for NMOS and +0.89% for PMOS at tt.

## Offset bench

`benches/primitives/pairs.sp` feeds each extracted pair with 6 uA of tail, holds both drains at 0.2 V and `g1` at 0.3 V, and sweeps `g2` over 20 mV each side in 20 uV steps. It prints `vos_sys_uv`, which is v(g1) - v(g2) where the drain currents are equal, once for each pair, and `vos_mc_mv` for `pair_cc_m`. A positive offset means that device A needs a higher gate voltage than B for equal current.

`tests/test_pairs_bench.py` holds the bench to a hand calculation. It adds 100 Ohm to the source of device A of `pair_id_s`. At 3 uA a side the offset must move by -300 uV times the slope factor, and it moves by -348 uV at tt.

## Results

The run `signoff run signoff/primitives.toml` of this release gave these figures on the extracted cells (parasitics "rc").

| Row | Limit | Result |
|---|---|---|
| `pair_offset` (binding) | -200 to 200 uV | -0.8 to 8.6 uV over all seven corners |
| `pair_mismatch` (stretch) | 3 sigma within 3 mV | 2.08 mV from 30 samples at tt |
| `mirror_ratio` (binding) | -0.5 to 0.5 % | -0.067 to 0.007 % over all seven corners |

The largest offset, 8.6 uV on `pair_id_s`, was not traced to its cause. The rings pass drc and pex. signoff's lvs refuses a cell with no device, so the rings' lvs items are pending with a `tool:` reason, and `tests/test_ring.py` checks instead that each ring is one closed, connected and labelled net.
