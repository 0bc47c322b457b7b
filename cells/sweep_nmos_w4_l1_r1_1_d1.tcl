# ----------------------------------------------------------------------
# sweep_nmos_w4_l1_r1_1_d1.tcl   Sweep mirror, NMOS W/L 4/1, ratio 1:1
# ----------------------------------------------------------------------

ophlay::mirror -dev sg13_hv_nmos -w 4 -l 1 -ratio 1:1 -dummies 1 -ring psub
