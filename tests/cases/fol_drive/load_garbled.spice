* load_garbled   Follower bench whose load is not a resistance
xdut VIN OUT OUT IB VDD_FOL VSS_FOL follower
Rload OUT HALF ten_kohm
Vin VIN 0 1.25
.end
