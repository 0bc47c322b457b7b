# ----------------------------------------------------------------------
# sweep_capbank_n8_r1_1_2_4.tcl   Binary groups in order, no dummies
# ----------------------------------------------------------------------

ophlay::capbank -dev cap_cmim -units 8 -ratio 1:1:2:4
