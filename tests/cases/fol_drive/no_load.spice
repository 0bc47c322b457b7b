* no_load   Follower bench without its load resistor
xdut VIN OUT OUT IB VDD_FOL VSS_FOL follower
Vin VIN 0 1.25
.end
