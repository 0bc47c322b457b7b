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
C {code_shown.sym} -400 800 0 0 {name=integration only_toplevel=true
value="
.param tint = 100n
.param irun = 25n
.param cdet = 2p
.param gate = 1.15

* Cint follows the kit's MIM corner through cap_carea, which is 1.5 fF/um2
* at the typical corner.
.csparam capacitance = \{cint * cap_carea / 1.5e-15\}
.csparam detector = \{cdet\}
.csparam swing = \{vsw\}
.csparam bias = \{vdet\}

* ngspice's operating point at ff and -40 C can fail gmin stepping without
* a start on the input node. Only IIN and the bench net G are set, since
* they keep their names in every netlist. The gate of the first operating
* point starts mid-range in bdi_dc, and every transient starts from the
* gate of its own operating point.
.nodeset v(iin)=\{vdet\} v(g)=\{gate\}
.ic v(vint)=\{vlow\}
.option reltol=1e-4

.control
set numdgt = 12
set wr_singlescale
set wr_vecnames

* ---- capacitors and swing
set curplot = new
let item = vector(1)
let c_int = capacitance
let c_det = detector
let v_sw = swing
let v_det = bias
wrdata int_setup.dat c_int c_det v_sw v_det

* ---- runs
set curplot = new
set runs = $curplot
let point = vector(19)
let exponent = vector(19)
let current = vector(19)
let vin_start = vector(19)
let vin_end = vector(19)
let vcap_end = vector(19)
let index = 0

* Nine currents from V_mid + 2% to V_high - 2% of the swing in k = 0 and
* k = 1, k = 0 ending at 50 uA, then 25 nA over the longest integration.
* Each run stops where INT begins to fall, before the edge kicks the
* input node through the switches.
*
* A reset forgets optran, so it is given again after each one. Its
* transient lasts 350 us, past the slowest start-up of bdi_startup, so
* that an operating point that gmin and source stepping miss is taken
* from a settled loop rather than a railed one.
foreach k 0 1 11
  let period = 100n * 2^$k
  let count = 9
  let least = capacitance * swing * 0.52 / period
  let most = capacitance * swing * 0.98 / period
  if most > 50u
    let most = 50u
  end
  if $k = 11
    let count = 1
    let least = 25n
  end
  let step = 0
  while step < count
    let cur = least
    if count > 1
      let cur = least + (most - least) * step / (count - 1)
    end
    alterparam tint = $&period
    alterparam irun = $&cur
    reset
    optran 1 1 1 100n 350u 0
    op
    let settled = v(g)
    alterparam gate = $&settled
    setplot $runs
    reset
    optran 1 1 1 100n 350u 0
    let stop = 10n + period
    let largest = period / 400
    tran $&largest $&stop 0 $&largest
    set run = $curplot
    setplot $runs
    let last = length(\{$run\}.v(iin)) - 1
    let exponent[index] = $k
    let current[index] = cur
    let vin_start[index] = \{$run\}.v(iin)[0]
    let vin_end[index] = \{$run\}.v(iin)[last]
    let vcap_end[index] = \{$run\}.v(vint)[last]
    let index = index + 1
    let step = step + 1
  end
end
wrdata int.dat exponent current vin_start vin_end vcap_end
.endc

"}
