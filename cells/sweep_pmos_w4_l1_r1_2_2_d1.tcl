# ----------------------------------------------------------------------
# sweep_pmos_w4_l1_r1_2_2_d1.tcl   Sweep mirror, PMOS W/L 4/1, ratio 1:2:2
# ----------------------------------------------------------------------

ophlay::mirror -dev sg13_hv_pmos -w 4 -l 1 -ratio 1:2:2 -dummies 1 -ring ntap
