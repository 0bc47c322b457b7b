# limits of one corner and no offset row
kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 2.5
temp    = 27
