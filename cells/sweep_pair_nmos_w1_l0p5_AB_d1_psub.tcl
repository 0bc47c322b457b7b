# ----------------------------------------------------------------------
# sweep_pair_nmos_w1_l0p5_AB_d1_psub.tcl   Sweep pair, NMOS W/L 1/0.5, pattern AB, psub ring
# ----------------------------------------------------------------------

ophlay::pair -dev sg13_hv_nmos -w 1 -l 0.5 -pattern AB -dummies 1 -ring psub
