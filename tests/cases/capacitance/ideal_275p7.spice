* bank of 275.7 fF
.subckt bank T1 C
C1 T1 C 275.7f
.ends bank
