* bank of 337.1 fF
.subckt bank T1 C
C1 T1 C 337.1f
.ends bank
