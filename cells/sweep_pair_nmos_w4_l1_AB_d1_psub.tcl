# ----------------------------------------------------------------------
# sweep_pair_nmos_w4_l1_AB_d1_psub.tcl   Sweep pair, NMOS W/L 4/1, pattern AB, psub ring
# ----------------------------------------------------------------------

ophlay::pair -dev sg13_hv_nmos -w 4 -l 1 -pattern AB -dummies 1 -ring psub
