# ----------------------------------------------------------------------
# sweep_pair_p_w1_l0p4_ABBA_d1.tcl   Least PMOS length pair with dummies
# ----------------------------------------------------------------------

ophlay::pair -dev sg13_hv_pmos -w 1 -l 0.4 -pattern ABBA -dummies 1
