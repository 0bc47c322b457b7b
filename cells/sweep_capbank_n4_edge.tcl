# ----------------------------------------------------------------------
# sweep_capbank_n4_edge.tcl   Four small units, one group, edge dummies
# ----------------------------------------------------------------------

ophlay::capbank -dev cap_cmim -w 2 -l 2 -units 4 -centroid -dummies edge
