v {xschem version=3.4.7 file_version=1.2}
G {}
K {dut=exp_comp}
V {}
S {}
E {}
C {exp_comp.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 -80 0 0 {name=l1 lab=VINT}
C {lab_pin.sym} -100 -40 0 0 {name=l2 lab=VMID}
C {lab_pin.sym} -100 0 0 0 {name=l3 lab=CLK_EXP}
C {lab_pin.sym} -100 40 0 0 {name=l4 lab=BEGIN_EXP}
C {lab_pin.sym} -100 80 0 0 {name=l5 lab=RESET}
C {lab_pin.sym} 100 0 0 1 {name=l6 lab=INT}
C {lab_pin.sym} 0 -140 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 0 140 0 1 {name=l8 lab=VSS}
C {vsource.sym} -500 400 0 0 {name=Vvdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -500 370 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -500 430 0 1 {name=l10 lab=0}
C {vsource.sym} -400 400 0 0 {name=Vvss value=0 savecurrent=false}
C {lab_pin.sym} -400 370 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -400 430 0 1 {name=l12 lab=0}
C {vsource.sym} -300 400 0 0 {name=Vmid value=\{vmid\} savecurrent=false}
C {lab_pin.sym} -300 370 0 1 {name=l13 lab=VMID}
C {lab_pin.sym} -300 430 0 1 {name=l14 lab=VSS}
C {vsource.sym} -200 400 0 0 {name=Vreset value="pulse(\{vdd\} 0 1n 0.2n 0.2n 1 2)" savecurrent=false}
C {lab_pin.sym} -200 370 0 1 {name=l15 lab=RESET}
C {lab_pin.sym} -200 430 0 1 {name=l16 lab=VSS}
C {vsource.sym} -100 400 0 0 {name=Vbegin value="pulse(0 \{vdd\} 2n 0.2n 0.2n 3n 1)" savecurrent=false}
C {lab_pin.sym} -100 370 0 1 {name=l17 lab=BEGIN_EXP}
C {lab_pin.sym} -100 430 0 1 {name=l18 lab=VSS}
C {vsource.sym} 0 400 0 0 {name=Vclk value="pulse(0 \{vdd\} 8n 0.1n 0.1n 20n 1)" savecurrent=false}
C {lab_pin.sym} 0 370 0 1 {name=l19 lab=CLK_EXP}
C {lab_pin.sym} 0 430 0 1 {name=l20 lab=VSS}
C {vsource.sym} 100 400 0 0 {name=Vint value=\{level\} savecurrent=false}
C {lab_pin.sym} 100 370 0 1 {name=l21 lab=VINT}
C {lab_pin.sym} 100 430 0 1 {name=l22 lab=VSS}
C {capa.sym} 200 400 0 0 {name=Cshutter value=\{cshutter\} m=1}
C {lab_pin.sym} 200 370 0 1 {name=l23 lab=INT}
C {lab_pin.sym} 200 430 0 1 {name=l24 lab=VSS}
C {code_shown.sym} -500 600 0 0 {name=search only_toplevel=true
value="
.param level = \{vmid\}
.param cshutter = 60f

.csparam supply = \{vdd\}
.csparam reference = \{vmid\}
.option reltol=1e-4

.control
set numdgt = 12
set wr_singlescale
set wr_vecnames

* ---- setup
set curplot = new
let item = vector(1)
let v_mid = reference
let v_dd = supply
wrdata exp_offset_setup.dat v_mid v_dd

* ---- search
* The largest step is 50 ps. On seven mismatch samples it gave the same
* brackets as a 20 ps step in half the time.
* Each trial holds VINT at a level and strobes once at 8 ns. INT has fallen
* by the end, 10 ns later, exactly when the latch decided that VINT lies
* above VMID. The two ends
* of the bracket come first, then bisection.
set curplot = new
set trials = $curplot
let trial = vector(13)
let count = length(trial)
let span = 0.025
let level = vector(count) * 0
let above = vector(count) * 0
let low = reference - span
let high = reference + span
let index = 0
while index < count
  let try = (low + high) / 2
  if index = 0
    let try = low
  end
  if index = 1
    let try = high
  end
  alterparam level = $&try
  reset
  tran 20p 18n 0 50p
  set run = $curplot
  setplot $trials
  let last = length(\{$run\}.v(int)) - 1
  let stopped = \{$run\}.v(int)[last] lt supply / 2
  let level[index] = try
  let above[index] = stopped
  if index > 1
    if stopped
      let high = try
    else
      let low = try
    end
  end
  destroy $run
  let index = index + 1
end
wrdata exp_offset_search.dat trial level above
.endc
"}
