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

## Offset bench

`benches/primitives/pairs.sp` feeds each extracted pair with 6 uA of tail, holds both drains at 0.2 V and `g1` at 0.3 V, and sweeps `g2` over 20 mV each side in 20 uV steps. It prints `vos_sys_uv`, which is v(g1) - v(g2) where the drain currents are equal, once for each pair, and `vos_mc_mv` for `pair_cc_m`. A positive offset means that device A needs a higher gate voltage than B for equal current.

`tests/test_pairs_bench.py` holds the bench to a hand calculation. It adds 100 Ohm to the source of device A of `pair_id_s`. At 3 uA a side the offset must move by -300 uV times the slope factor, and it moves by -348 uV at tt.

## Results

The run `signoff run signoff/primitives.toml` of this release gave these figures on the extracted cells (parasitics "rc").

| Row | Limit | Result |
|---|---|---|
| `pair_offset` (binding) | -200 to 200 uV | -0.8 to 8.6 uV over all seven corners |
| `pair_mismatch` (stretch) | 3 sigma within 3 mV | 2.08 mV from 30 samples at tt |

The largest offset, 8.6 uV on `pair_id_s`, was not traced to its cause. The rings pass drc and pex. signoff's lvs refuses a cell with no device, so the rings' lvs items are pending with a `tool:` reason, and `tests/test_ring.py` checks instead that each ring is one closed, connected and labelled net.
