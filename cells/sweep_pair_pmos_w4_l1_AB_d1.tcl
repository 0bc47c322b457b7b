# ----------------------------------------------------------------------
# sweep_pair_pmos_w4_l1_AB_d1.tcl   Sweep pair, PMOS W/L 4/1, pattern AB
# ----------------------------------------------------------------------

ophlay::pair -dev sg13_hv_pmos -w 4 -l 1 -pattern AB -dummies 1
