# ----------------------------------------------------------------------
# sweep_nmos_w4_l1_r1_4_d2.tcl   Sweep mirror, NMOS W/L 4/1, ratio 1:4
# ----------------------------------------------------------------------

ophlay::mirror -dev sg13_hv_nmos -w 4 -l 1 -ratio 1:4 -dummies 2 -ring psub
