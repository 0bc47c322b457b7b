* garbled_value.spice   Test case: a capacitor value that is not a number
.subckt slice VINT A B VSS
Cw0 VINT A 1e-15
Cw1 B VINT one.fF
.ends slice
