* bank without its subcircuit line
C1 T1 C 306.4f
.ends bank
