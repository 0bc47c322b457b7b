# ----------------------------------------------------------------------
# sweep_pair_nmos_w4_l1_ABAB_d0.tcl   Sweep pair, NMOS W/L 4/1, pattern ABAB
# ----------------------------------------------------------------------

ophlay::pair -dev sg13_hv_nmos -w 4 -l 1 -pattern ABAB -dummies 0
