* two_orders.spice   Test case: A couples more than B onto VINT, written
* in both orders of the two nets and with and without a scale suffix
.subckt slice VINT A B VSS
X0 A B VSS VSS sg13_hv_nmos w=1u l=1u
Cw0 VINT A 1e-15
Cw1 A VINT 0.5f
Cw2 B VINT 1.0f
Cw3 VINT VSS 10f
Cw4 A B 7f
.ends slice
