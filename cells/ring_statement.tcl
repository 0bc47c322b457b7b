# ----------------------------------------------------------------------
# ring_statement.tcl   The statement's ntap ring around a PMOS mirror
# ----------------------------------------------------------------------

set cell [ophlay::mirror -dev sg13_hv_pmos -w 8 -l 1 -ratio 1:1 -dummies 1]
ophlay::ring -type ntap -around $cell
