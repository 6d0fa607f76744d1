* mirror_n_s with output O2 drawn 1% wide
* Written for tests/test_mirrors.py, not generated: the ratio error of O2 must be
* about +1% and that of O1 must not move.
.subckt mirror_n_s dr d1 d2 g s sub
XR dr g s sub sg13_lv_nmos w=4u l=2u ng=4
XO1 d1 g s sub sg13_lv_nmos w=4u l=2u ng=4
XO2 d2 g s sub sg13_lv_nmos w=8.08u l=2u ng=8
.ends mirror_n_s
