* params_sourcing.spice   Device whose current falls as OUT rises
.param vlow = 0.5
.param vmid = 1.0
.param vhigh = 1.5
.param idis = 93.75n
.param isink = 94n
.param gout = -3.84615e-11
.param kcubic = 0
