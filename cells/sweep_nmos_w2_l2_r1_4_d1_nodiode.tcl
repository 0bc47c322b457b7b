# ----------------------------------------------------------------------
# sweep_nmos_w2_l2_r1_4_d1_nodiode.tcl   Sweep mirror, NMOS W/L 2/2, ratio 1:4
# ----------------------------------------------------------------------

ophlay::mirror -dev sg13_hv_nmos -w 2 -l 2 -ratio 1:4 -dummies 1 -ring psub -diode 0
