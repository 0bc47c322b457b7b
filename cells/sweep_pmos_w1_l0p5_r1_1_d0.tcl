# ----------------------------------------------------------------------
# sweep_pmos_w1_l0p5_r1_1_d0.tcl   Sweep mirror, PMOS W/L 1/0.5, ratio 1:1
# ----------------------------------------------------------------------

ophlay::mirror -dev sg13_hv_pmos -w 1 -l 0.5 -ratio 1:1 -dummies 0 -ring ntap
