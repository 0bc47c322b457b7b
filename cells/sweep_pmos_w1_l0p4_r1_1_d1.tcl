# ----------------------------------------------------------------------
# sweep_pmos_w1_l0p4_r1_1_d1.tcl   Least PMOS length in a quad, ntap ring
# ----------------------------------------------------------------------

ophlay::mirror -dev sg13_hv_pmos -w 1 -l 0.4 -ratio 1:1 -dummies 1 -ring ntap
