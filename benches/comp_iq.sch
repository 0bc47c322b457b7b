v {xschem version=3.4.7 file_version=1.2}
G {}
K {dut=mant_comp}
V {}
S {}
E {}
C {mant_comp.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 -80 0 0 {name=l1 lab=VINT}
C {lab_pin.sym} -100 -40 0 0 {name=l2 lab=VLOW}
C {lab_pin.sym} -100 0 0 0 {name=l3 lab=BEGIN_MANT}
C {lab_pin.sym} -100 40 0 0 {name=l4 lab=RESET}
C {lab_pin.sym} -100 80 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 100 0 0 1 {name=l6 lab=DIS}
C {lab_pin.sym} 0 -140 0 1 {name=l7 lab=VDD_MANT}
C {lab_pin.sym} 0 140 0 1 {name=l8 lab=VSS}
C {exp_comp.sym} 500 0 0 0 {name=xexp}
C {lab_pin.sym} 400 -80 0 0 {name=l9 lab=VINT}
C {lab_pin.sym} 400 -40 0 0 {name=l10 lab=VMID}
C {lab_pin.sym} 400 0 0 0 {name=l11 lab=CLK_EXP}
C {lab_pin.sym} 400 40 0 0 {name=l12 lab=BEGIN_EXP}
C {lab_pin.sym} 400 80 0 0 {name=l13 lab=RESET}
C {lab_pin.sym} 600 0 0 1 {name=l14 lab=INT}
C {lab_pin.sym} 500 -140 0 1 {name=l15 lab=VDD_EXP}
C {lab_pin.sym} 500 140 0 1 {name=l16 lab=VSS}
C {vsource.sym} -500 400 0 0 {name=Vvdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -500 370 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -500 430 0 1 {name=l18 lab=0}
C {vsource.sym} -400 400 0 0 {name=Vvss value=0 savecurrent=false}
C {lab_pin.sym} -400 370 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -400 430 0 1 {name=l20 lab=0}
C {ammeter.sym} -300 400 0 0 {name=Vmant savecurrent=false}
C {lab_pin.sym} -300 370 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -300 430 0 1 {name=l22 lab=VDD_MANT}
C {ammeter.sym} -200 400 0 0 {name=Vexp savecurrent=false}
C {lab_pin.sym} -200 370 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -200 430 0 1 {name=l24 lab=VDD_EXP}
C {isource.sym} -100 400 0 0 {name=Ibias value=\{ibcmp\}}
C {lab_pin.sym} -100 370 0 1 {name=l25 lab=VDD_MANT}
C {lab_pin.sym} -100 430 0 1 {name=l26 lab=IB}
C {vsource.sym} 0 400 0 0 {name=Vlow value=\{vlow\} savecurrent=false}
C {lab_pin.sym} 0 370 0 1 {name=l27 lab=VLOW}
C {lab_pin.sym} 0 430 0 1 {name=l28 lab=VSS}
C {vsource.sym} 100 400 0 0 {name=Vmid value=\{vmid\} savecurrent=false}
C {lab_pin.sym} 100 370 0 1 {name=l29 lab=VMID}
C {lab_pin.sym} 100 430 0 1 {name=l30 lab=VSS}
C {vsource.sym} 200 400 0 0 {name=Vint value=\{vmid\} savecurrent=false}
C {lab_pin.sym} 200 370 0 1 {name=l31 lab=VINT}
C {lab_pin.sym} 200 430 0 1 {name=l32 lab=VSS}
C {vsource.sym} 300 400 0 0 {name=Vreset value="pulse(\{vdd\} 0 500n 1n 1n 1 2)" savecurrent=false}
C {lab_pin.sym} 300 370 0 1 {name=l33 lab=RESET}
C {lab_pin.sym} 300 430 0 1 {name=l34 lab=VSS}
C {vsource.sym} 400 400 0 0 {name=Vbexp value="pulse(0 \{vdd\} 16u 1n 1n 100n 1)" savecurrent=false}
C {lab_pin.sym} 400 370 0 1 {name=l35 lab=BEGIN_EXP}
C {lab_pin.sym} 400 430 0 1 {name=l36 lab=VSS}
C {vsource.sym} 500 400 0 0 {name=Vbmant value="pulse(0 \{vdd\} 17u 1n 1n 100n 1)" savecurrent=false}
C {lab_pin.sym} 500 370 0 1 {name=l37 lab=BEGIN_MANT}
C {lab_pin.sym} 500 430 0 1 {name=l38 lab=VSS}
C {vsource.sym} 600 400 0 0 {name=Vclk value=0 savecurrent=false}
C {lab_pin.sym} 600 370 0 1 {name=l39 lab=CLK_EXP}
C {lab_pin.sym} 600 430 0 1 {name=l40 lab=VSS}
C {capa.sym} 700 400 0 0 {name=Cshutter value=60f m=1}
C {lab_pin.sym} 700 370 0 1 {name=l41 lab=INT}
C {lab_pin.sym} 700 430 0 1 {name=l42 lab=VSS}
C {code_shown.sym} -500 600 0 0 {name=windows only_toplevel=true
value="
.option reltol=1e-4

* Both comparators are reset, then left alone from 10 us to 15 us. At 16 us
* BEGIN_EXP opens the integration and at 17 us BEGIN_MANT enables the
* mantissa comparator with VINT above VLOW, and both are read again from
* 25 us to 30 us. CLK_EXP stays low, so the exponent latch never strobes.
.control
tran 20n 30u 0 20n
meas tran mant_off avg i(vmant) from=10u to=15u
meas tran mant_on avg i(vmant) from=25u to=30u
meas tran exp_stopped avg i(vexp) from=10u to=15u
meas tran exp_waiting avg i(vexp) from=25u to=30u
meas tran dis_on find v(dis) at=30u
meas tran int_on find v(int) at=30u

let mant_on_ua = mant_on * 1e6
let mant_off_na = mant_off * 1e9
let exp_off_na = exp_stopped * 1e9
if exp_waiting gt exp_stopped
  let exp_off_na = exp_waiting * 1e9
end
print mant_on_ua
print mant_off_na
print exp_off_na
.endc
"}
