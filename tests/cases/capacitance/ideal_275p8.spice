* bank of 275.8 fF
.subckt bank T1 C
C1 T1 C 275.8f
.ends bank
