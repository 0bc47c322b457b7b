v {xschem version=3.4.7 file_version=1.2}
G {}
K {dut=pixel_slice}
V {}
S {}
E {}
T {One frame of the slice from the power-up reset, behavioural strobes and phase starts} -700 -420 0 0 0.3 0.3 {}
C {pixel_slice.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 -220 0 0 {name=l1 lab=IIN}
C {lab_pin.sym} -120 -180 0 0 {name=l2 lab=VDET}
C {lab_pin.sym} -120 -140 0 0 {name=l3 lab=VLOW}
C {lab_pin.sym} -120 -100 0 0 {name=l4 lab=VMID}
C {lab_pin.sym} -120 -60 0 0 {name=l5 lab=IB_BDI}
C {lab_pin.sym} -120 -20 0 0 {name=l6 lab=IB_CMP}
C {lab_pin.sym} -120 20 0 0 {name=l7 lab=IB_DIS}
C {lab_pin.sym} -120 60 0 0 {name=l8 lab=IB_FOL}
C {lab_pin.sym} -120 100 0 0 {name=l9 lab=CLK_EXP}
C {lab_pin.sym} -120 140 0 0 {name=l10 lab=BEGIN_EXP}
C {lab_pin.sym} -120 180 0 0 {name=l11 lab=BEGIN_MANT}
C {lab_pin.sym} -120 220 0 0 {name=l12 lab=RESET}
C {lab_pin.sym} 120 -20 0 1 {name=l13 lab=VDUMP}
C {lab_pin.sym} 120 20 0 1 {name=l14 lab=INT}
C {lab_pin.sym} 120 60 0 1 {name=l15 lab=DIS}
C {lab_pin.sym} 120 -60 0 1 {name=l16 lab=VMON}
C {lab_pin.sym} -20 -280 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 0 280 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 20 -280 0 1 {name=l19 lab=VDD_FOL}
C {vsource.sym} -700 500 0 0 {name=Vvdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -700 470 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} -700 530 0 1 {name=l21 lab=0}
C {vsource.sym} -600 500 0 0 {name=Vfol value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 470 0 1 {name=l22 lab=VDD_FOL}
C {lab_pin.sym} -600 530 0 1 {name=l23 lab=0}
C {vsource.sym} -500 500 0 0 {name=Vvss value=0 savecurrent=false}
C {lab_pin.sym} -500 470 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} -500 530 0 1 {name=l25 lab=0}
C {isource.sym} -400 500 0 0 {name=Iin value=\{irun\}}
C {lab_pin.sym} -400 470 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} -400 530 0 1 {name=l27 lab=IIN}
C {capa.sym} -300 500 0 0 {name=Cdet value=\{cdet\} m=1}
C {lab_pin.sym} -300 470 0 1 {name=l28 lab=IIN}
C {lab_pin.sym} -300 530 0 1 {name=l29 lab=VSS}
C {vsource.sym} -200 500 0 0 {name=Vdet value=\{vdet\} savecurrent=false}
C {lab_pin.sym} -200 470 0 1 {name=l30 lab=VDET}
C {lab_pin.sym} -200 530 0 1 {name=l31 lab=VSS}
C {vsource.sym} -100 500 0 0 {name=Vlow value=\{vlow\} savecurrent=false}
C {lab_pin.sym} -100 470 0 1 {name=l32 lab=VLOW}
C {lab_pin.sym} -100 530 0 1 {name=l33 lab=VSS}
C {vsource.sym} 0 500 0 0 {name=Vmid value=\{vmid\} savecurrent=false}
C {lab_pin.sym} 0 470 0 1 {name=l34 lab=MIDSRC}
C {lab_pin.sym} 0 530 0 1 {name=l35 lab=VSS}
C {res.sym} 0 380 0 0 {name=Rmid value=2k m=1}
C {lab_pin.sym} 0 350 0 1 {name=l36 lab=VMID}
C {lab_pin.sym} 0 410 0 1 {name=l37 lab=MIDSRC}
C {vsource.sym} 100 500 0 0 {name=Vdump value=\{vdump\} savecurrent=false}
C {lab_pin.sym} 100 470 0 1 {name=l38 lab=VDUMP}
C {lab_pin.sym} 100 530 0 1 {name=l39 lab=VSS}
C {isource.sym} 200 500 0 0 {name=Ibdi value=\{ibdi\}}
C {lab_pin.sym} 200 470 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 200 530 0 1 {name=l41 lab=IB_BDI}
C {isource.sym} 300 500 0 0 {name=Icmp value=\{ibcmp\}}
C {lab_pin.sym} 300 470 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 300 530 0 1 {name=l43 lab=IB_CMP}
C {isource.sym} 400 500 0 0 {name=Idis value=\{idis\}}
C {lab_pin.sym} 400 470 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 400 530 0 1 {name=l45 lab=IB_DIS}
C {isource.sym} 500 500 0 0 {name=Ifol value=\{ibfol\}}
C {lab_pin.sym} 500 470 0 1 {name=l46 lab=VDD_FOL}
C {lab_pin.sym} 500 530 0 1 {name=l47 lab=IB_FOL}
C {capa.sym} 600 500 0 0 {name=Cmon value=20p m=1}
C {lab_pin.sym} 600 470 0 1 {name=l48 lab=VMON}
C {lab_pin.sym} 600 530 0 1 {name=l49 lab=VSS}
C {vsource.sym} -700 700 0 0 {name=Vreset value="pwl(0 \{vdd\} \{treset\} \{vdd\} \{treset + 10n\} 0)" savecurrent=false}
C {lab_pin.sym} -700 670 0 1 {name=l50 lab=RESET}
C {lab_pin.sym} -700 730 0 1 {name=l51 lab=VSS}
C {vsource.sym} -600 700 0 0 {name=Vbegin value="pwl(0 0 \{tb\} 0 \{tb + 1n\} \{vdd\} \{tb + 20n\} \{vdd\} \{tb + 21n\} 0)" savecurrent=false}
C {lab_pin.sym} -600 670 0 1 {name=l52 lab=BEGIN_EXP}
C {lab_pin.sym} -600 730 0 1 {name=l53 lab=VSS}
C {vsource.sym} -500 700 0 0 {name=Vclk value="pwl(0 0
+ \{tb + 100n\} 0 \{tb + 100.1n\} \{vdd\} \{tb + 120n\} \{vdd\} \{tb + 120.1n\} 0
+ \{tb + 200n\} 0 \{tb + 200.1n\} \{vdd\} \{tb + 220n\} \{vdd\} \{tb + 220.1n\} 0
+ \{tb + 400n\} 0 \{tb + 400.1n\} \{vdd\} \{tb + 420n\} \{vdd\} \{tb + 420.1n\} 0
+ \{tb + 800n\} 0 \{tb + 800.1n\} \{vdd\} \{tb + 820n\} \{vdd\} \{tb + 820.1n\} 0
+ \{tb + 1.6u\} 0 \{tb + 1.6001u\} \{vdd\} \{tb + 1.62u\} \{vdd\} \{tb + 1.6201u\} 0
+ \{tb + 3.2u\} 0 \{tb + 3.2001u\} \{vdd\} \{tb + 3.22u\} \{vdd\} \{tb + 3.2201u\} 0
+ \{tb + 6.4u\} 0 \{tb + 6.4001u\} \{vdd\} \{tb + 6.42u\} \{vdd\} \{tb + 6.4201u\} 0
+ \{tb + 12.8u\} 0 \{tb + 12.8001u\} \{vdd\} \{tb + 12.82u\} \{vdd\} \{tb + 12.8201u\} 0
+ \{tb + 25.6u\} 0 \{tb + 25.6001u\} \{vdd\} \{tb + 25.62u\} \{vdd\} \{tb + 25.6201u\} 0
+ \{tb + 51.2u\} 0 \{tb + 51.2001u\} \{vdd\} \{tb + 51.22u\} \{vdd\} \{tb + 51.2201u\} 0
+ \{tb + 102.4u\} 0 \{tb + 102.4001u\} \{vdd\} \{tb + 102.42u\} \{vdd\} \{tb + 102.4201u\} 0
+ \{tb + 204.8u\} 0 \{tb + 204.8001u\} \{vdd\} \{tb + 204.82u\} \{vdd\} \{tb + 204.8201u\} 0)" savecurrent=false}
C {lab_pin.sym} -500 670 0 1 {name=l54 lab=CLK_EXP}
C {lab_pin.sym} -500 730 0 1 {name=l55 lab=VSS}
C {vsource.sym} -400 700 0 0 {name=Vmant value="pwl(0 0 \{tmant\} 0 \{tmant + 1n\} \{vdd\} \{tmant + 20n\} \{vdd\} \{tmant + 21n\} 0)" savecurrent=false}
C {lab_pin.sym} -400 670 0 1 {name=l56 lab=BEGIN_MANT}
C {lab_pin.sym} -400 730 0 1 {name=l57 lab=VSS}
C {vsource.sym} -300 700 0 0 {name=Vfine value="pulse(0 0.1 \{twin\} 2n 2n 0 4n \{nfine\})" savecurrent=false}
C {lab_pin.sym} -300 670 0 1 {name=l58 lab=FINE}
C {lab_pin.sym} -300 730 0 1 {name=l59 lab=VSS}
C {res.sym} -200 700 0 0 {name=Rfine value=1k m=1}
C {lab_pin.sym} -200 670 0 1 {name=l60 lab=FINE}
C {lab_pin.sym} -200 730 0 1 {name=l61 lab=VSS}
C {code_shown.sym} -700 900 0 0 {name=frame only_toplevel=true
value="
* benches/transfer.py sets these for each run
.param irun = 20u
.param cdet = 1p
.param treset = 2u
.param tb = 3u
.param tmant = 4.2u
.param tstop = 70u
.param tstep = 200n
.param twin = 60u
.param nfine = 200
.param tcal1 = 3.4u
.param tcal2 = 4.4u
.param tdis1 = 10u
.param tdis2 = 30u
.param gate = 1.2
.param table = 0

* The pulse train of Vfine only puts a time point every 2 ns over the
* window around the expected trip, where the discharge must be resolved;
* elsewhere the step is at most tstep.
.csparam stop = \{tstop\}
.csparam largest = \{tstep\}
.csparam half = \{vdd / 2\}
.csparam falling = \{0.9 * vdd\}
.csparam bias = \{vdet\}
.csparam cal1 = \{tcal1\}
.csparam cal2 = \{tcal2\}
.csparam dis1 = \{tdis1\}
.csparam dis2 = \{tdis2\}
.csparam current = \{irun\}
.csparam tabulate = \{table\}

* A 10 TOhm shunt on every node gives the nodes that only leakage holds
* at -40 C a DC path, without which ngspice needed gmin and source stepping
* in every frame at ff and once landed the BDI loop railed. With it and
* Gear integration, no frame stops with a time step too small where DIS
* falls; with either alone, frames at tt and at ff did.
.nodeset v(iin)=\{vdet\} v(xdut.GATE_NODE)=\{gate\}
.option reltol=1e-4 method=gear rshunt=1e13

.control
set numdgt = 12
set wr_singlescale
set wr_vecnames

* ---- operating point
* A failed operating point falls back on a transient of 350 us, past the
* start-up of bdi. Where asked, every node is tabulated first against the
* detector current, at the operating point that each frame starts from,
* for the node values of the frames, the common-gate gate among them.
optran 1 1 1 100n 350u 0
let tabulated = tabulate
if tabulated > 0
  dc Iin 25n 1u 75n
  wrdata transfer_nodes_low.dat all
  dc Iin 2u 50u 4u
  wrdata transfer_nodes_high.dat all
  reset
  optran 1 1 1 100n 350u 0
end

* ---- frame
tran $&largest $&stop 0 $&largest
meas tran int_rise when v(int)=$&half rise=1
meas tran int_fall when v(int)=$&half fall=1
meas tran dis_rise when v(dis)=$&half rise=1
meas tran dis_fall when v(dis)=$&half fall=1
* The input node is read where INT begins to fall, before the edge kicks
* it through the switches.
meas tran int_end when v(int)=$&falling fall=1
meas tran vin_end find v(iin) at=$&int_end
meas tran node_top find v(xdut.vint) at=$&dis_rise
meas tran node_trip find v(xdut.vint) at=$&dis_fall
meas tran node_cal1 find v(xdut.vint) at=$&cal1
meas tran node_cal2 find v(xdut.vint) at=$&cal2
meas tran node_dis1 find v(xdut.vint) at=$&dis1
meas tran node_dis2 find v(xdut.vint) at=$&dis2
let vin_start = v(iin)[0]
set frame = $curplot

set curplot = new
let run = vector(1)
let i_run = current
let v_det = bias
let t_begin = \{$frame\}.int_rise
let t_int = \{$frame\}.int_fall
let t_rise = \{$frame\}.dis_rise
let t_fall = \{$frame\}.dis_fall
let v_start = \{$frame\}.vin_start
let v_end = \{$frame\}.vin_end
let v_top = \{$frame\}.node_top
let v_trip = \{$frame\}.node_trip
let v_cal1 = \{$frame\}.node_cal1
let v_cal2 = \{$frame\}.node_cal2
let v_dis1 = \{$frame\}.node_dis1
let v_dis2 = \{$frame\}.node_dis2
let t_cal1 = cal1
let t_cal2 = cal2
let t_dis1 = dis1
let t_dis2 = dis2
wrdata transfer_run.dat i_run v_det t_begin t_int t_rise t_fall v_start v_end v_top v_trip v_cal1 v_cal2 t_cal1 t_cal2 v_dis1 v_dis2 t_dis1 t_dis2
.endc
"}
