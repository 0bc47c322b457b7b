# ----------------------------------------------------------------------
# sweep_capbank_n16_r2_2_4_8_edge.tcl   Sixteen binary units about the centre, edge dummies
# ----------------------------------------------------------------------

ophlay::capbank -dev cap_cmim -w 4 -l 4 -units 16 -ratio 2:2:4:8 -centroid -dummies edge
