* The discharge current is negative, so the offset bench's ramp rises and
* never reaches its trip point.
.param vlow        = 0.5
.param vmid        = 1.0
.param vhigh       = 1.5
.param vsw         = 1.0
.param cint        = 6.1p
.param idis        = -95.3125n
.param tfs         = 64u
.param cint_units  = 16
.param cint_w      = 15.89
.param cint_l      = 15.89
.param vdet        = 1.8
.param vdump       = 1.0
.param ibdi        = 20n
.param ibcmp       = 250n
