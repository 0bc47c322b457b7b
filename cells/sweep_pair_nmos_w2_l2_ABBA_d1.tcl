# ----------------------------------------------------------------------
# sweep_pair_nmos_w2_l2_ABBA_d1.tcl   Sweep pair, NMOS W/L 2/2, pattern ABBA
# ----------------------------------------------------------------------

ophlay::pair -dev sg13_hv_nmos -w 2 -l 2 -pattern ABBA -dummies 1
