# ----------------------------------------------------------------------
# sweep_pmos_w2_l2_r1_4_d2.tcl   Sweep mirror, PMOS W/L 2/2, ratio 1:4
# ----------------------------------------------------------------------

ophlay::mirror -dev sg13_hv_pmos -w 2 -l 2 -ratio 1:4 -dummies 2 -ring ntap
