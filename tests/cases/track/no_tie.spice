* no_tie   Follower whose inverting input is not tied to its output
xdut VIN FB OUT IB VDD_FOL VSS_FOL follower
Rload OUT HALF 10k
Vin VIN 0 1.25
.end
