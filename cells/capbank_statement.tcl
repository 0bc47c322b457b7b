# ----------------------------------------------------------------------
# capbank_statement.tcl   The statement's capacitor bank, as written
# ----------------------------------------------------------------------

ophlay::capbank -dev cap_cmim -units 8 -centroid -dummies edge
