* nokit_model   Follower bench whose device is of no kit
xdut VIN OUT OUT IB VDD_FOL VSS_FOL follower
Rload OUT HALF 10k
Ehalf HALF 0 VDD_FOL 0 0.5
Vvdd VDD_FOL 0 {vdd}
Vin VIN 0 {vdd/2}
.subckt follower VINP VINN VOUT IB VDD_FOL VSS_FOL
XM1 VOUT VINP VDD_FOL VDD_FOL nokit_pmos w=1u l=1u
.ends
.end
