# ----------------------------------------------------------------------
# sweep_pair_pmos_w2_l2_AB_d0.tcl   Sweep pair, PMOS W/L 2/2, pattern AB
# ----------------------------------------------------------------------

ophlay::pair -dev sg13_hv_pmos -w 2 -l 2 -pattern AB -dummies 0
