* params.spice   Slice levels and sizes
.param vlow = 0.5
.param vmid = 1.0
.param vhigh = 1.5
.param vsw = 1.0
.param cint = 6.0p
.param idis = 93.75n
.param tfs = 64u
