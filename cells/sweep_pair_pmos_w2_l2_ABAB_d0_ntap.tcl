# ----------------------------------------------------------------------
# sweep_pair_pmos_w2_l2_ABAB_d0_ntap.tcl   Sweep pair, PMOS W/L 2/2, pattern ABAB, ntap ring
# ----------------------------------------------------------------------

ophlay::pair -dev sg13_hv_pmos -w 2 -l 2 -pattern ABAB -dummies 0 -ring ntap
