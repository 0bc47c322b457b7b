# ----------------------------------------------------------------------
# sweep_nmos_w1_l0p5_r1_4_d0.tcl   Sweep mirror, NMOS W/L 1/0.5, ratio 1:4
# ----------------------------------------------------------------------

ophlay::mirror -dev sg13_hv_nmos -w 1 -l 0.5 -ratio 1:4 -dummies 0 -ring psub
