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
C {lab_pin.sym} 0 -140 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 0 140 0 1 {name=l8 lab=VSS}
C {vsource.sym} -500 400 0 0 {name=Vvdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -500 370 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -500 430 0 1 {name=l10 lab=0}
C {vsource.sym} -400 400 0 0 {name=Vvss value=0 savecurrent=false}
C {lab_pin.sym} -400 370 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -400 430 0 1 {name=l12 lab=0}
C {isource.sym} -300 400 0 0 {name=Ibias value=\{ibcmp\}}
C {lab_pin.sym} -300 370 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -300 430 0 1 {name=l14 lab=IB}
C {vsource.sym} -200 400 0 0 {name=Vlow value=\{vlow\} savecurrent=false}
C {lab_pin.sym} -200 370 0 1 {name=l15 lab=VLOW}
C {lab_pin.sym} -200 430 0 1 {name=l16 lab=VSS}
C {vsource.sym} -100 400 0 0 {name=Vreset value="pulse(\{vdd\} 0 200n 1n 1n 1 2)" savecurrent=false}
C {lab_pin.sym} -100 370 0 1 {name=l17 lab=RESET}
C {lab_pin.sym} -100 430 0 1 {name=l18 lab=VSS}
C {vsource.sym} 0 400 0 0 {name=Vbegin value="pulse(0 \{vdd\} 400n 1n 1n 100n 1)" savecurrent=false}
C {lab_pin.sym} 0 370 0 1 {name=l19 lab=BEGIN_MANT}
C {lab_pin.sym} 0 430 0 1 {name=l20 lab=VSS}
C {vsource.sym} 100 400 0 0 {name=Vint value="pwl(0 \{start\} \{tramp\} \{start\} \{tramp + (start - ramp_end) / slope\} \{ramp_end\})" savecurrent=false}
C {lab_pin.sym} 100 370 0 1 {name=l21 lab=VINT}
C {lab_pin.sym} 100 430 0 1 {name=l22 lab=VSS}
C {res.sym} 200 400 0 0 {name=Rforce value=1e15 footprint=1206 device=resistor m=1}
C {lab_pin.sym} 200 370 0 1 {name=l23 lab=DIS}
C {lab_pin.sym} 200 430 0 1 {name=l24 lab=FORCE}
C {vsource.sym} 300 400 0 0 {name=Vforce value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 300 370 0 1 {name=l25 lab=FORCE}
C {lab_pin.sym} 300 430 0 1 {name=l26 lab=VSS}
C {code_shown.sym} -500 600 0 0 {name=search only_toplevel=true
value="
* The ramp starts 200 mV above VLOW and falls at the discharge slope
* idis / cint. Its trip point is the same as from V_mid, and a start within
* about 100 mV of VLOW can trip the comparator as it is enabled.
.param start = \{vlow + 0.2\}
.param ramp_end = \{vlow - 0.05\}
.param tramp = 2u
.param slope = \{idis / cint\}

.csparam supply = \{vdd\}
.csparam reference = \{vlow\}
.csparam ramp_top = \{vlow + 0.2\}
.csparam ramp_start = 2u
.csparam ramp_slope = \{idis / cint\}
.csparam span = 0.03

* The DC sweep runs only for the offset check, which sets this to 1.
.csparam dc_sweep = 0

* Gear integration, a 1 TOhm shunt on every node and a current tolerance of
* 0.1 pA, because without them about one mismatch sample in a hundred
* stopped with a time step too small on O1 as X2 fell. The shunts draw
* picoamperes.
* The kit's PSP model can return NaN on a long step into the flip of the
* DIS latch (XMPU, in two of 200 fresh samples), and every shorter retry of
* that step is NaN again. trtol=1 about halves the steps into the flip.
.option reltol=1e-4 abstol=1e-13 method=gear rshunt=1e12 trtol=1

.control
set numdgt = 12
set wr_singlescale
set wr_vecnames

* ---- setup
set curplot = new
let item = vector(1)
let v_low = reference
let slope = ramp_slope
let v_dd = supply
let window = span
let top = ramp_top
let start_time = ramp_start
let sweep = dc_sweep
wrdata offset_setup.dat v_low slope v_dd window top start_time sweep

* ---- ramp
* One run of the ramp through the search window. DIS has fallen at a time
* point exactly when the ramp's trip point lies at or above the ramp there,
* so the two time points around the fall of DIS bracket the trip point. The
* run ends 200 ns below the window, because a run that ended as DIS fell
* stopped ngspice with a time step too small.
let finish = ramp_start + (ramp_top - (reference - span)) / ramp_slope + 200n
tran 5n $&finish 0 5n
let ramp = v(vint)
let dis_v = v(dis)
wrdata offset_ramp.dat ramp dis_v

* ---- DC trip with DIS held high
* Rforce ties DIS to VDD through 1 Ohm, so the comparator stays enabled and
* TRIP shows the static trip point without the ramp's lag.
if dc_sweep
  alter rforce = 1
  let high = reference + span
  let low = reference - span
  dc vint $&high $&low -20u
  let vint_dc = v(vint)
  let trip_dc = v(xdut.trip)
  wrdata offset_dc.dat vint_dc trip_dc
end
.endc
"}
