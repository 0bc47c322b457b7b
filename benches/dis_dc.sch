v {xschem version=3.4.7 file_version=1.2}
G {}
K {dut=dis_source}
V {}
S {}
E {}
C {dis_source.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 -20 0 0 {name=p1 lab=IB}
C {lab_pin.sym} -80 20 0 0 {name=p2 lab=VDD}
C {lab_pin.sym} 0 -70 0 1 {name=p3 lab=VDD}
C {lab_pin.sym} 0 70 0 1 {name=p4 lab=VSS}
C {lab_pin.sym} 80 0 0 1 {name=p5 lab=OUT}
C {vsource.sym} -420 0 0 0 {name=Vvdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -420 -30 0 0 {name=p6 lab=VDD}
C {gnd.sym} -420 30 0 0 {name=l1 lab=0}
C {vsource.sym} -320 0 0 0 {name=Vvss value=0 savecurrent=false}
C {lab_pin.sym} -320 -30 0 0 {name=p7 lab=VSS}
C {gnd.sym} -320 30 0 0 {name=l2 lab=0}
C {isource.sym} -220 0 0 0 {name=Idis value=\{idis\}}
C {lab_pin.sym} -220 -30 0 0 {name=p8 lab=VDD}
C {lab_pin.sym} -220 30 0 0 {name=p9 lab=IB}
C {vsource.sym} 200 30 0 0 {name=Vout value=\{vlow\} savecurrent=false}
C {lab_pin.sym} 200 0 0 1 {name=p10 lab=OUT}
C {gnd.sym} 200 60 0 0 {name=l3 lab=0}
C {code_shown.sym} -420 120 0 0 {name=sweep only_toplevel=true
value="
.dc Vout \{vlow\} \{vhigh\} 0.01
.meas dc iout_low find i(Vout) at=\{vlow\}
.meas dc iout_high find i(Vout) at=\{vhigh\}
.meas dc rout_gohm param='(vhigh - vlow) / (iout_low - iout_high) / 1e9'
.meas dc idis_na param='-iout_low * 1e9'
"}
