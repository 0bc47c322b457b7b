* bank of 612.8 fF
.subckt bank T1 C
C1 T1 C 612.8f
.ends bank
