v {xschem version=3.4.7 file_version=1.2}
G {}
K {dut=follower}
V {}
S {}
E {}
C {follower.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 -40 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -80 0 0 0 {name=l2 lab=FB}
C {lab_pin.sym} -80 40 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=OUT}
C {lab_pin.sym} 0 -100 0 1 {name=l5 lab=VDD_FOL}
C {lab_pin.sym} 0 100 0 1 {name=l6 lab=VSS_FOL}
T {Unity-gain loop broken between the output and the inverting input by the Tian probe} -400 -300 0 0 0.3 0.3 {}
C {vsource.sym} 200 0 0 0 {name=Vprobe value="dc 0 ac 1"}
C {lab_pin.sym} 200 -30 0 1 {name=l7 lab=OUT}
C {lab_pin.sym} 200 30 0 1 {name=l8 lab=FB}
C {isource.sym} 300 0 0 0 {name=Iprobe value="dc 0 ac 0"}
C {lab_pin.sym} 300 -30 0 1 {name=l9 lab=0}
C {lab_pin.sym} 300 30 0 1 {name=l10 lab=OUT}
C {capa.sym} 400 0 0 0 {name=Cload value=\{cload\} m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 400 30 0 1 {name=l12 lab=VSS_FOL}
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
C {code_shown.sym} -400 600 0 0 {name=loop only_toplevel=true
value="
* The quiescent row runs this deck without cload, so the 20 pF of the
* phase margin row is also set here, after the run's own .param lines, and
* the figures script fails a run whose SIGNOFF_CLOAD names another load.
.param cload = 20p
.csparam supply = \{vdd\}

.control
set numdgt = 12
set wr_singlescale
set wr_vecnames

* ---- levels
set curplot = new
set levels = $curplot
let point = vector(3)
let level = vector(3)
let level[0] = 0.2
let level[1] = supply / 2
let level[2] = supply - 0.2
wrdata loop_levels.dat level

* ---- voltage and current injection
foreach index 0 1 2
  let input = \{$levels\}.level[$index]
  alter @vin[dc] = $&input
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1 1g
  set voltage_run = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1 1g
  let va = \{$voltage_run\}.v(out)
  let vg = \{$voltage_run\}.v(fb)
  let ip = i(vprobe)
  wrdata loop_\{$index\}.dat va vg ip
end

* ---- load
set curplot = new
let item = vector(1)
let c_load = @cload[capacitance]
wrdata follower_load.dat c_load

* ---- supply current
* With the input at VDD/2 and the probe at 0 V the output carries no load
* current, and IB_FOL is drawn from VDD_FOL like the rest.
let middle = supply / 2
alter @vin[dc] = $&middle
op
let supply_current = -i(vvdd)
wrdata follower_iq.dat supply_current
.endc
"}
