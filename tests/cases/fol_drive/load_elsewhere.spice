* load_elsewhere   Follower bench whose load hangs on another node
xdut VIN OUT OUT IB VDD_FOL VSS_FOL follower
Rload VIN HALF 10k
Vin VIN 0 1.25
.end
