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
T {Start-up from 0 V supplies, loop closed on G, current steered to VDUMP} -400 -300 0 0 0.3 0.3 {}
C {lab_pin.sym} 0 -120 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 0 120 0 1 {name=l8 lab=VSS}
C {isource.sym} -300 300 0 0 {name=Iin value="pwl(0 0 \{tramp\} \{irun\})"}
C {lab_pin.sym} -300 270 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -300 330 0 1 {name=l10 lab=IIN}
C {capa.sym} -200 300 0 0 {name=Cdet value=\{cdet\} m=1}
C {lab_pin.sym} -200 270 0 1 {name=l11 lab=IIN}
C {lab_pin.sym} -200 330 0 1 {name=l12 lab=VSS}
C {cint.sym} 300 300 0 0 {name=XCINT}
C {lab_pin.sym} 300 250 0 1 {name=l13 lab=VINT}
C {lab_pin.sym} 300 350 0 1 {name=l14 lab=VSS}
C {vsource.sym} -400 600 0 0 {name=Vvdd value="pwl(0 0 \{tramp\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -400 570 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -400 630 0 1 {name=l16 lab=0}
C {vsource.sym} -300 600 0 0 {name=Vvss value=0 savecurrent=false}
C {lab_pin.sym} -300 570 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} -300 630 0 1 {name=l18 lab=0}
C {isource.sym} -200 600 0 0 {name=Ibias value="pwl(0 0 \{tramp\} \{ibdi\})"}
C {lab_pin.sym} -200 570 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} -200 630 0 1 {name=l20 lab=IB}
C {vsource.sym} -100 600 0 0 {name=Vdet value="pwl(0 0 \{tramp\} \{vdet\})" savecurrent=false}
C {lab_pin.sym} -100 570 0 1 {name=l21 lab=VDET}
C {lab_pin.sym} -100 630 0 1 {name=l22 lab=VSS}
C {vsource.sym} 0 600 0 0 {name=Vdump value="pwl(0 0 \{tramp\} \{vdump\})" savecurrent=false}
C {lab_pin.sym} 0 570 0 1 {name=l23 lab=VDUMP}
C {lab_pin.sym} 0 630 0 1 {name=l24 lab=VSS}
C {vsource.sym} 100 600 0 0 {name=Vint value=0 savecurrent=false}
C {lab_pin.sym} 100 570 0 1 {name=l25 lab=INT}
C {lab_pin.sym} 100 630 0 1 {name=l26 lab=VSS}
C {code_shown.sym} -400 800 0 0 {name=startup only_toplevel=true
value="
* Every source rises from zero to its corner value over tramp. The
* detector current ramps with them, because an ideal current forced into
* the input node before the supplies are up would lift it above them,
* which no detector does.
.param tramp = 10u
.param irun = 25n
.param cdet = 2p

.csparam ramp = \{tramp\}
.option reltol=1e-4

.control
set numdgt = 12
set wr_singlescale
set wr_vecnames

* ---- currents
set curplot = new
set cases = $curplot
let case = vector(2)
compose current values 25n 50u
let ramp_end = ramp
wrdata startup_cases.dat current ramp_end

* ---- runs
* Each run lasts three frames, long enough for its last 100 us to show
* the settled input node.
foreach index 0 1
  let cur = \{$cases\}.current[$index]
  alterparam irun = $&cur
  reset
  tran 100n 1m 0 100n
  wrdata startup_\{$index\}.dat v(iin) v(g)
  setplot $cases
end
.endc

"}
