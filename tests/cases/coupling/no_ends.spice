* no_ends.spice   Test case: a .subckt cut short before its .ends
.subckt slice VINT A B VSS
Cw0 VINT A 1e-15
