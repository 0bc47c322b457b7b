# ----------------------------------------------------------------------
# pair_statement.tcl   The statement's PMOS pair, as written
# ----------------------------------------------------------------------

ophlay::pair -dev sg13_hv_pmos -w 8 -l 1 -pattern ABBA -dummies 1
