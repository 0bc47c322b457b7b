v {xschem version=3.4.7 file_version=1.2}
G {}
K {dut=bdi_amp}
V {}
S {}
E {}
C {bdi_amp.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 -40 0 0 {name=l1 lab=VDET}
C {lab_pin.sym} -80 0 0 0 {name=l2 lab=VDET}
C {lab_pin.sym} -80 40 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=OUT}
C {lab_pin.sym} 0 -100 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 0 100 0 1 {name=l6 lab=VSS}
T {Op-amp supply current, inputs together at V_det, output held} -400 -300 0 0 0.3 0.3 {}
C {vsource.sym} -400 300 0 0 {name=Vvdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 270 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -400 330 0 1 {name=l8 lab=0}
C {vsource.sym} -300 300 0 0 {name=Vvss value=0 savecurrent=false}
C {lab_pin.sym} -300 270 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -300 330 0 1 {name=l10 lab=0}
C {isource.sym} -200 300 0 0 {name=Ibias value=\{ibdi\}}
C {lab_pin.sym} -200 270 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -200 330 0 1 {name=l12 lab=IB}
C {vsource.sym} -100 300 0 0 {name=Vdet value=\{vdet\} savecurrent=false}
C {lab_pin.sym} -100 270 0 1 {name=l13 lab=VDET}
C {lab_pin.sym} -100 330 0 1 {name=l14 lab=VSS}
C {vsource.sym} 0 300 0 0 {name=Vout value=\{vout\} savecurrent=false}
C {lab_pin.sym} 0 270 0 1 {name=l15 lab=OUT}
C {lab_pin.sym} 0 330 0 1 {name=l16 lab=VSS}
C {code_shown.sym} -400 500 0 0 {name=current only_toplevel=true
value="
* The output is held at 1.2 V, inside the gate range of bdi_dc, so that
* the output stage carries its quiescent current and no more.
.param vout = 1.2

.control
op
let iq_na = -i(vvdd) * 1e9
let out_na = i(vout) * 1e9
print iq_na
print out_na
.endc
"}
