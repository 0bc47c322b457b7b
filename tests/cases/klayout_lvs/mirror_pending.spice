* mirror_pending.spice   Wrong width with a pending row
.subckt mirror_pending D1 D2 S B
XM1 D1 D1 S B sg13_hv_nmos w=2.000u l=2.000u ng=1 m=1
XM2 D2 D1 S B sg13_hv_nmos w=2.500u l=2.000u ng=1 m=4
XMDUMMY S S S B sg13_hv_nmos w=2.000u l=2.000u ng=1 m=2
.ends mirror_pending
