* mirror_p_s with output O2 drawn 1% wide
* Written for tests/test_mirrors.py, not generated: the ratio error of O2 must be
* about +1% and that of O1 must not move.
.subckt mirror_p_s dr d1 d2 g s w
XR dr g s w sg13_lv_pmos w=4u l=2u ng=4
XO1 d1 g s w sg13_lv_pmos w=4u l=2u ng=4
XO2 d2 g s w sg13_lv_pmos w=8.08u l=2u ng=8
.ends mirror_p_s
