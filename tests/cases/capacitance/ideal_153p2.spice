* bank of 153.2 fF
.subckt bank T1 C
C1 T1 C 153.2f
.ends bank
