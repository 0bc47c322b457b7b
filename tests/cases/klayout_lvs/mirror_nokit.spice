* mirror_nokit.spice   Units of a made-up kit
.subckt mirror_nokit D1 D2 S B
XM1 D1 D1 S B nokit_nmos w=2.000u l=2.000u ng=1 m=1
XM2 D2 D1 S B nokit_nmos w=2.000u l=2.000u ng=1 m=4
XMDUMMY S S S B nokit_nmos w=2.000u l=2.000u ng=1 m=2
.ends mirror_nokit
