** a stand-in for the netlisted offset bench, for runs whose samples are stubbed
xdut VINT VLOW DIS BEGIN_MANT RESET IB VDD VSS mant_comp
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
.csparam dc_sweep = 0
.end
