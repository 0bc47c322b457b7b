# ----------------------------------------------------------------------
# sweep_pair_nmos_w1_l0p5_ABBA_d0.tcl   Sweep pair, NMOS W/L 1/0.5, pattern ABBA
# ----------------------------------------------------------------------

ophlay::pair -dev sg13_hv_nmos -w 1 -l 0.5 -pattern ABBA -dummies 0
