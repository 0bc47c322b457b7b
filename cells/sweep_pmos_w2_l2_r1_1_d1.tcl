# ----------------------------------------------------------------------
# sweep_pmos_w2_l2_r1_1_d1.tcl   Sweep mirror, PMOS W/L 2/2, ratio 1:1
# ----------------------------------------------------------------------

ophlay::mirror -dev sg13_hv_pmos -w 2 -l 2 -ratio 1:1 -dummies 1 -ring ntap
