# ----------------------------------------------------------------------
# sweep_capbank_least.tcl   Least MIM units in two groups, edge dummies
# ----------------------------------------------------------------------

ophlay::capbank -dev cap_cmim -w 1.14 -l 1.145 -units 4 -ratio 2:2 -centroid -dummies edge
