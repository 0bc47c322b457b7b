v {xschem version=3.4.7 file_version=1.2}
G {}
K {dut=follower}
V {}
S {}
E {}
C {follower.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 -40 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -80 0 0 0 {name=l2 lab=OUT}
C {lab_pin.sym} -80 40 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=OUT}
C {lab_pin.sym} 0 -100 0 1 {name=l5 lab=VDD_FOL}
C {lab_pin.sym} 0 100 0 1 {name=l6 lab=VSS_FOL}
T {Unity gain: the inverting input on the output in the bench} -400 -300 0 0 0.3 0.3 {}
C {res.sym} 300 0 0 0 {name=Rload value=10k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l7 lab=OUT}
C {lab_pin.sym} 300 30 0 1 {name=l8 lab=HALF}
C {vcvs.sym} 500 0 0 0 {name=Ehalf value=0.5}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=HALF}
C {lab_pin.sym} 500 30 0 1 {name=l10 lab=VSS_FOL}
C {lab_pin.sym} 460 -20 0 0 {name=l11 lab=VDD_FOL}
C {lab_pin.sym} 460 20 0 0 {name=l12 lab=VSS_FOL}
T {VDD/2 from the supply} 440 60 0 0 0.2 0.2 {}
C {vsource.sym} -400 400 0 0 {name=Vvdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 370 0 1 {name=l13 lab=VDD_FOL}
C {lab_pin.sym} -400 430 0 1 {name=l14 lab=0}
C {vsource.sym} -300 400 0 0 {name=Vvss value=0 savecurrent=false}
C {lab_pin.sym} -300 370 0 1 {name=l15 lab=VSS_FOL}
C {lab_pin.sym} -300 430 0 1 {name=l16 lab=0}
C {isource.sym} -200 400 0 0 {name=Ibias value=\{ibfol\}}
C {lab_pin.sym} -200 370 0 1 {name=l17 lab=VDD_FOL}
C {lab_pin.sym} -200 430 0 1 {name=l18 lab=IB}
C {vsource.sym} -100 400 0 0 {name=Vin value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} -100 370 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} -100 430 0 1 {name=l20 lab=VSS_FOL}
C {code_shown.sym} -400 600 0 0 {name=sweep only_toplevel=true
value="
.csparam supply = \{vdd\}

.control
set numdgt = 12
set wr_singlescale
set wr_vecnames

* ---- setup
set curplot = new
let item = vector(1)
let v_dd = supply
wrdata follower_dc_setup.dat v_dd

* ---- sweep
* A 5 mV step puts points at 0.2 V, at VDD/2 and at VDD - 0.2 V, which the
* mismatch samples of the same deck need.
let last = supply - 0.2
dc vin 0.2 $&last 5m
let vin_dc = v(vin)
let out_dc = v(out)
wrdata follower_dc.dat vin_dc out_dc
.endc
"}
