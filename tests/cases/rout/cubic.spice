* cubic.spice   Behavioural sink bowed about vmid
xdut IB OUT VDD VDD VSS dis_source
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Idis VDD IB {idis}
Vout OUT 0 {vlow}
.dc Vout {vlow} {vhigh} 0.01
.meas dc iout_low find i(Vout) at={vlow}
.meas dc iout_high find i(Vout) at={vhigh}
.meas dc rout_gohm param='(vhigh - vlow) / (iout_low - iout_high) / 1e9'

.subckt dis_source IB OUT DIS VDD VSS
Bsink OUT VSS I = {isink} + {gout} * (V(OUT, VSS) - {vmid}) + {kcubic} * (V(OUT, VSS) - {vmid}) * (V(OUT, VSS) - {vmid}) * (V(OUT, VSS) - {vmid})
.ends
.end
