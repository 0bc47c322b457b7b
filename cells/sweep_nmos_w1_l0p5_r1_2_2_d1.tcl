# ----------------------------------------------------------------------
# sweep_nmos_w1_l0p5_r1_2_2_d1.tcl   Sweep mirror, NMOS W/L 1/0.5, ratio 1:2:2
# ----------------------------------------------------------------------

ophlay::mirror -dev sg13_hv_nmos -w 1 -l 0.5 -ratio 1:2:2 -dummies 1 -ring psub
