* bank of 336.9 fF
.subckt bank T1 C
C1 T1 C 336.9f
.ends bank
