* swapped.spice   Test case: as two_orders.spice with A and B exchanged
.subckt slice VINT A B VSS
X0 A B VSS VSS sg13_hv_nmos w=1u l=1u
Cw0 VINT B 1e-15
Cw1 B VINT 0.5f
Cw2 A VINT 1.0f
Cw3 VINT VSS 10f
Cw4 A B 7f
.ends slice
