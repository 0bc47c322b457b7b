# ----------------------------------------------------------------------
# sweep_capbank_n16.tcl   Sixteen units, one group, no dummies
# ----------------------------------------------------------------------

ophlay::capbank -dev cap_cmim -w 6 -l 6 -units 16 -centroid
