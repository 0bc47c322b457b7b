# ----------------------------------------------------------------------
# sweep_pair_pmos_w4_l1_ABBA_d1_ntap.tcl   Sweep pair, PMOS W/L 4/1, pattern ABBA, ntap ring
# ----------------------------------------------------------------------

ophlay::pair -dev sg13_hv_pmos -w 4 -l 1 -pattern ABBA -dummies 1 -ring ntap
