* bank built of a device that no model describes
.subckt bank T1 C
XC1 T1 C nokit_cap w=5u l=5u m=8
.ends bank
