# ----------------------------------------------------------------------
# sweep_pair_pmos_w1_l0p5_ABAB_d1.tcl   Sweep pair, PMOS W/L 1/0.5, pattern ABAB
# ----------------------------------------------------------------------

ophlay::pair -dev sg13_hv_pmos -w 1 -l 0.5 -pattern ABAB -dummies 1
