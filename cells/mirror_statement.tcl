# ----------------------------------------------------------------------
# mirror_statement.tcl   The statement's NMOS mirror, as written
# ----------------------------------------------------------------------

ophlay::mirror -dev sg13_hv_nmos -w 2 -l 2 -ratio 1:4 -dummies 1 -ring psub
