* bank of two groups that passes only with T2 grounded
.subckt bank T1 T2 C
C1 T1 C 250f
C2 T1 T2 40f
C3 T2 C 1f
.ends bank
