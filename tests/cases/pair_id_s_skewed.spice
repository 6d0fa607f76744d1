* pair_id_s with 100 Ohm in the source of device A
* Written for tests/test_pairs.py, not generated: the offset must move by about
* -3 uA x 100 Ohm = -300 uV against the unskewed schematic.
.subckt pair_id_s d1 d2 g1 g2 s w
XA d1 g1 sa w sg13_lv_pmos w=4u l=0.5u ng=4
Rskew s sa 100
XB d2 g2 s w sg13_lv_pmos w=4u l=0.5u ng=4
.ends pair_id_s
