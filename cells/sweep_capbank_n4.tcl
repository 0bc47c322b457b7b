# ----------------------------------------------------------------------
# sweep_capbank_n4.tcl   Four units, one group, no dummies
# ----------------------------------------------------------------------

ophlay::capbank -dev cap_cmim -w 4 -l 4 -units 4
