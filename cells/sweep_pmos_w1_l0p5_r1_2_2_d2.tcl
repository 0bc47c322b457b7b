# ----------------------------------------------------------------------
# sweep_pmos_w1_l0p5_r1_2_2_d2.tcl   Sweep mirror, PMOS W/L 1/0.5, ratio 1:2:2
# ----------------------------------------------------------------------

ophlay::mirror -dev sg13_hv_pmos -w 1 -l 0.5 -ratio 1:2:2 -dummies 2 -ring ntap
