* bank that is an inductor, so the current lags
.subckt bank T1 C
L1 T1 C 1m
.ends bank
