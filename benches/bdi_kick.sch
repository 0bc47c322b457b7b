v {xschem version=3.4.7 file_version=1.2}
G {}
K {dut=bdi}
V {}
S {}
E {}
C {bdi.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -90 -60 0 0 {name=l1 lab=IIN}
C {lab_pin.sym} -90 -20 0 0 {name=l2 lab=VDET}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=INT}
C {lab_pin.sym} -90 60 0 0 {name=l4 lab=IB}
C {lab_pin.sym} 90 -20 0 1 {name=l5 lab=VINT}
C {lab_pin.sym} 90 20 0 1 {name=l6 lab=VDUMP}
C {lab_pin.sym} 90 -60 0 1 {name=l90 lab=G}
C {lab_pin.sym} 90 60 0 1 {name=l91 lab=G}
T {Kick of the input node at the fall of INT, loop closed on G} -400 -300 0 0 0.3 0.3 {}
C {lab_pin.sym} 0 -120 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 0 120 0 1 {name=l8 lab=VSS}
C {isource.sym} -300 300 0 0 {name=Iin value=\{irun\}}
C {lab_pin.sym} -300 270 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -300 330 0 1 {name=l10 lab=IIN}
C {capa.sym} -200 300 0 0 {name=Cdet value=\{cdet\} m=1}
C {lab_pin.sym} -200 270 0 1 {name=l11 lab=IIN}
C {lab_pin.sym} -200 330 0 1 {name=l12 lab=VSS}
C {capa.sym} 300 300 0 0 {name=Cint value="\{cint * cap_carea / 1.5e-15\}" m=1}
C {lab_pin.sym} 300 270 0 1 {name=l13 lab=VINT}
C {lab_pin.sym} 300 330 0 1 {name=l14 lab=VSS}
C {vsource.sym} -400 600 0 0 {name=Vvdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 570 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -400 630 0 1 {name=l16 lab=0}
C {vsource.sym} -300 600 0 0 {name=Vvss value=0 savecurrent=false}
C {lab_pin.sym} -300 570 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} -300 630 0 1 {name=l18 lab=0}
C {isource.sym} -200 600 0 0 {name=Ibias value=\{ibdi\}}
C {lab_pin.sym} -200 570 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} -200 630 0 1 {name=l20 lab=IB}
C {vsource.sym} -100 600 0 0 {name=Vdet value=\{vdet\} savecurrent=false}
C {lab_pin.sym} -100 570 0 1 {name=l21 lab=VDET}
C {lab_pin.sym} -100 630 0 1 {name=l22 lab=VSS}
C {vsource.sym} 0 600 0 0 {name=Vdump value=\{vdump\} savecurrent=false}
C {lab_pin.sym} 0 570 0 1 {name=l23 lab=VDUMP}
C {lab_pin.sym} 0 630 0 1 {name=l24 lab=VSS}
C {vsource.sym} 100 600 0 0 {name=Vint value="pulse(0 \{vdd\} 10n 1n 1n \{tint - 1n\} 1)" savecurrent=false}
C {lab_pin.sym} 100 570 0 1 {name=l25 lab=INT}
C {lab_pin.sym} 100 630 0 1 {name=l26 lab=VSS}
C {code_shown.sym} -400 800 0 0 {name=kick only_toplevel=true
value="
* The longest run of bdi_int, 25 nA for 204.8 us, carried on past the
* fall of INT, which begins at 204.81 us and ends at 204.811 us. The
* times of the readings are written out, because ngspice rounds a
* variable to six digits where it stands for a number.
.param tint = 204.8u
.param irun = 25n
.param cdet = 2p
.param gate = 1.15

.csparam bias = \{vdet\}
.csparam detector_current = \{irun\}

* ngspice's operating point at ff and -40 C can fail gmin stepping without
* a start on the input node. Only IIN and the bench net G are set, since
* they keep their names in every netlist. The gate of the first operating
* point starts mid-range in bdi_dc, and the transient starts from the gate
* of that operating point.
.nodeset v(iin)=\{vdet\} v(g)=\{gate\}
.ic v(vint)=\{vlow\}
.option reltol=1e-4

.control
set numdgt = 12
set wr_singlescale
set wr_vecnames

* ---- setup
set curplot = new
set setup = $curplot
let item = vector(1)
let v_det = bias
let current = detector_current
wrdata kick_setup.dat v_det

* ---- operating point and run
* A reset forgets optran, so it is given again after it. Its transient
* lasts 350 us, past the slowest start-up of bdi_startup, so that an
* operating point that gmin and source stepping miss is taken from a
* settled loop rather than a railed one.
optran 1 1 1 100n 350u 0
op
let settled = v(g)
alterparam gate = $&settled
reset
optran 1 1 1 100n 350u 0
tran 50n 304.811u 0 50n
set run = $curplot
setplot $setup
let vin_start = \{$run\}.v(iin)[0]
wrdata kick.dat current vin_start
setplot $run

* ---- readings
meas tran vin_begin find v(iin) at=204.81u
meas tran vin_half find v(iin) at=204.8105u
meas tran vin_end find v(iin) at=204.811u
meas tran vin_later find v(iin) at=304.811u
meas tran vin_least min v(iin) from=204.81u to=205.81u
let kick_mv = (vin_begin - vin_end) * 1e3
let dip_mv = (vin_begin - vin_least) * 1e3
let left_mv = (vin_begin - vin_later) * 1e3
print kick_mv
print dip_mv
print left_mv
.endc

"}
