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
C {lab_pin.sym} 90 -60 0 1 {name=l5 lab=A}
C {lab_pin.sym} 90 60 0 1 {name=l6 lab=G}
C {lab_pin.sym} 90 -20 0 1 {name=l11 lab=VINT}
C {lab_pin.sym} 90 20 0 1 {name=l12 lab=VDUMP}
C {lab_pin.sym} 0 -120 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 0 120 0 1 {name=l14 lab=VSS}
T {Loop broken between AMP_OUT and CG_GATE by the Tian probe} -400 -300 0 0 0.3 0.3 {}
C {vsource.sym} 200 0 0 0 {name=Vprobe value="dc 0 ac 1"}
C {lab_pin.sym} 200 -30 0 1 {name=l7 lab=A}
C {lab_pin.sym} 200 30 0 1 {name=l8 lab=G}
C {isource.sym} 300 0 0 0 {name=Iprobe value="dc 0 ac 0"}
C {lab_pin.sym} 300 -30 0 1 {name=l9 lab=0}
C {lab_pin.sym} 300 30 0 1 {name=l10 lab=A}
C {isource.sym} -300 300 0 0 {name=Iin value="dc 25n"}
C {lab_pin.sym} -300 270 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} -300 330 0 1 {name=l40 lab=IIN}
C {capa.sym} -200 300 0 0 {name=Cdet value=1p m=1}
C {lab_pin.sym} -200 270 0 1 {name=l41 lab=IIN}
C {lab_pin.sym} -200 330 0 1 {name=l42 lab=VSS}
C {vsource.sym} -400 600 0 0 {name=Vvdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 570 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} -400 630 0 1 {name=l44 lab=0}
C {vsource.sym} -300 600 0 0 {name=Vvss value=0 savecurrent=false}
C {lab_pin.sym} -300 570 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} -300 630 0 1 {name=l46 lab=0}
C {isource.sym} -200 600 0 0 {name=Ibias value=\{ibdi\}}
C {lab_pin.sym} -200 570 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} -200 630 0 1 {name=l48 lab=IB}
C {vsource.sym} -100 600 0 0 {name=Vdet value=\{vdet\} savecurrent=false}
C {lab_pin.sym} -100 570 0 1 {name=l49 lab=VDET}
C {lab_pin.sym} -100 630 0 1 {name=l50 lab=VSS}
C {vsource.sym} 0 600 0 0 {name=Vdump value=\{vdump\} savecurrent=false}
C {lab_pin.sym} 0 570 0 1 {name=l51 lab=VDUMP}
C {lab_pin.sym} 0 630 0 1 {name=l52 lab=VSS}
C {vsource.sym} 100 600 0 0 {name=Vint value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 100 570 0 1 {name=l53 lab=INT}
C {lab_pin.sym} 100 630 0 1 {name=l54 lab=VSS}
C {vsource.sym} 200 600 0 0 {name=Vvint value=\{vmid\} savecurrent=false}
C {lab_pin.sym} 200 570 0 1 {name=l55 lab=VINT}
C {lab_pin.sym} 200 630 0 1 {name=l56 lab=VSS}
C {code_shown.sym} -400 800 0 0 {name=loop only_toplevel=true
value="
* ngspice's operating point at ff and -40 C can fail gmin stepping without
* a start on the input node. IIN alone is set, since it keeps its name in
* every netlist.
.nodeset v(iin)=\{vdet\}

.control
set numdgt = 12
set wr_singlescale
set wr_vecnames

* ---- cases
set curplot = new
set cases = $curplot
let case = vector(4)
compose current values 25n 25n 25n 50u
compose capacitance values 0.5p 1p 2p 1p
wrdata loop_cases.dat current capacitance

* ---- voltage and current injection
foreach index 0 1 2 3
  alter @iin[dc] = \{$cases\}.current[$index]
  alter @cdet[capacitance] = \{$cases\}.capacitance[$index]
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1 100meg
  set voltage_run = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1 100meg
  let va = \{$voltage_run\}.v(a)
  let vg = \{$voltage_run\}.v(g)
  let ip = i(vprobe)
  wrdata loop_\{$index\}.dat va vg ip
end
.endc

"}
