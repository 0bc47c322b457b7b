* mirror_no_dummy.spice   Dummies left out
.subckt mirror_no_dummy D1 D2 S B
XM1 D1 D1 S B sg13_hv_nmos w=2.000u l=2.000u ng=1 m=1
XM2 D2 D1 S B sg13_hv_nmos w=2.000u l=2.000u ng=1 m=4
.ends mirror_no_dummy
