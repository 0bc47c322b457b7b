# ----------------------------------------------------------------------
# sweep_pmos_w4_l1_r1_4_d0.tcl   Sweep mirror, PMOS W/L 4/1, ratio 1:4
# ----------------------------------------------------------------------

ophlay::mirror -dev sg13_hv_pmos -w 4 -l 1 -ratio 1:4 -dummies 0 -ring ntap
