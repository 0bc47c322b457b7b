# ----------------------------------------------------------------------
# sweep_nmos_w2_l2_r1_2_2_d2.tcl   Sweep mirror, NMOS W/L 2/2, ratio 1:2:2
# ----------------------------------------------------------------------

ophlay::mirror -dev sg13_hv_nmos -w 2 -l 2 -ratio 1:2:2 -dummies 2 -ring psub
