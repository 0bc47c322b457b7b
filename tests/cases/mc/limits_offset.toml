# limits of one corner and the offset row at 2.25 V
kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 2.5
temp    = 27

[[spec]]
name      = "mantissa_offset"
figure    = "offset.vos_mv"
max       = 4
samples   = 40
statistic = "sigma"
at        = {vdd = 2.25}
