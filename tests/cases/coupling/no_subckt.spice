* no_subckt.spice   Test case: capacitors outside any .subckt
Cw0 VINT A 1e-15
Cw1 B VINT 1e-15
