# ----------------------------------------------------------------------
# sweep_nmos_w2_l2_r1_1_d0.tcl   Sweep mirror, NMOS W/L 2/2, ratio 1:1
# ----------------------------------------------------------------------

ophlay::mirror -dev sg13_hv_nmos -w 2 -l 2 -ratio 1:1 -dummies 0 -ring psub
