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
T {Loop closed on G, outside bdi} -400 -300 0 0 0.3 0.3 {}
C {lab_pin.sym} 0 -120 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 0 120 0 1 {name=l8 lab=VSS}
C {isource.sym} -300 300 0 0 {name=Iin value="dc 25n ac 1"}
C {lab_pin.sym} -300 270 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -300 330 0 1 {name=l10 lab=IIN}
C {capa.sym} -200 300 0 0 {name=Cdet value=1p m=1}
C {lab_pin.sym} -200 270 0 1 {name=l11 lab=IIN}
C {lab_pin.sym} -200 330 0 1 {name=l12 lab=VSS}
C {vsource.sym} -400 600 0 0 {name=Vvdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 570 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -400 630 0 1 {name=l14 lab=0}
C {vsource.sym} -300 600 0 0 {name=Vvss value=0 savecurrent=false}
C {lab_pin.sym} -300 570 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -300 630 0 1 {name=l16 lab=0}
C {isource.sym} -200 600 0 0 {name=Ibias value=\{ibdi\}}
C {lab_pin.sym} -200 570 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -200 630 0 1 {name=l18 lab=IB}
C {vsource.sym} -100 600 0 0 {name=Vdet value=\{vdet\} savecurrent=false}
C {lab_pin.sym} -100 570 0 1 {name=l19 lab=VDET}
C {lab_pin.sym} -100 630 0 1 {name=l20 lab=VSS}
C {vsource.sym} 0 600 0 0 {name=Vdump value=\{vdump\} savecurrent=false}
C {lab_pin.sym} 0 570 0 1 {name=l21 lab=VDUMP}
C {lab_pin.sym} 0 630 0 1 {name=l22 lab=VSS}
C {vsource.sym} 100 600 0 0 {name=Vint value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 100 570 0 1 {name=l23 lab=INT}
C {lab_pin.sym} 100 630 0 1 {name=l24 lab=VSS}
C {vsource.sym} 200 600 0 0 {name=Vvint value=\{vmid\} savecurrent=false}
C {lab_pin.sym} 200 570 0 1 {name=l25 lab=VINT}
C {lab_pin.sym} 200 630 0 1 {name=l26 lab=VSS}
C {code_shown.sym} -400 800 0 0 {name=sweep only_toplevel=true
value="
* ngspice's operating point at ff and -40 C can fail gmin stepping without
* a start on the input node. IIN alone is set, since it keeps its name in
* every netlist.
.nodeset v(iin)=\{vdet\}
.csparam vlow = \{vlow\}
.csparam vmid = \{vmid\}
.csparam vhigh = \{vhigh\}

.control
set numdgt = 12
set wr_singlescale
set wr_vecnames

* ---- points
set curplot = new
set points = $curplot
let point = vector(75)
let level = vector(75)
let current = vector(75)
let vin = vector(75)
let gate = vector(75)
let gain = vector(75)
let levels = vector(3)
let levels[0] = vlow
let levels[1] = vmid
let levels[2] = vhigh

* ---- 25 currents in equal ratios at each level of VINT
* The gain is taken as the small-signal ratio at each point, because
* differences of neighbouring DC points scatter by about 15%.
let row = 0
while row < 3
  let step = 0
  while step < 25
    let index = 25 * row + step
    let level[index] = levels[row]
    let current[index] = 25n * exp(ln(2000) * step / 24)
    alter @vvint[dc] = level[index]
    alter @iin[dc] = current[index]
    op
    set run = $curplot
    setplot $points
    let vin[index] = \{$run\}.v(iin)
    let gate[index] = \{$run\}.v(g)
    ac lin 1 1m 1m
    set run = $curplot
    setplot $points
    let gain[index] = mag(\{$run\}.v(g)) / mag(\{$run\}.v(iin))
    let step = step + 1
  end
  let row = row + 1
end
wrdata dc.dat level current vin gate gain
.endc

"}
