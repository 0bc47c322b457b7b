* short_line.spice   Test case: a capacitor line without its value
.subckt slice VINT A B VSS
Cw0 VINT A
.ends slice
