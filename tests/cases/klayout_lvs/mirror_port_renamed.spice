* mirror_port_renamed.spice   Reference port named DREF, not D1
.subckt mirror_port_renamed DREF D2 S B
XM1 DREF DREF S B sg13_hv_nmos w=2.000u l=2.000u ng=1 m=1
XM2 D2 DREF S B sg13_hv_nmos w=2.000u l=2.000u ng=1 m=4
XMDUMMY S S S B sg13_hv_nmos w=2.000u l=2.000u ng=1 m=2
.ends mirror_port_renamed
