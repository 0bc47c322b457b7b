v {xschem version=3.4.7 file_version=1.2}
G {}
K {dut=exp_comp}
V {}
S {}
E {}
T {Trip point of the exponent comparator with VINT on the node's capacitance and VMID through its feed} -500 -300 0 0 0.3 0.3 {}
C {exp_comp.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 -80 0 0 {name=l1 lab=VINTP}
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
C {lab_pin.sym} -300 370 0 1 {name=l13 lab=MIDSRC}
C {lab_pin.sym} -300 430 0 1 {name=l14 lab=VSS}
C {res.sym} -300 250 0 0 {name=Rfeed value=\{rfeed\} m=1}
C {lab_pin.sym} -300 220 0 1 {name=l15 lab=VMID}
C {lab_pin.sym} -300 280 0 1 {name=l16 lab=MIDSRC}
C {vsource.sym} -200 400 0 0 {name=Vreset value="pulse(\{vdd\} 0 1n 0.2n 0.2n 1 2)" savecurrent=false}
C {lab_pin.sym} -200 370 0 1 {name=l17 lab=RESET}
C {lab_pin.sym} -200 430 0 1 {name=l18 lab=VSS}
C {vsource.sym} -100 400 0 0 {name=Vbegin value="pulse(0 \{vdd\} 2n 0.2n 0.2n 3n 1)" savecurrent=false}
C {lab_pin.sym} -100 370 0 1 {name=l19 lab=BEGIN_EXP}
C {lab_pin.sym} -100 430 0 1 {name=l20 lab=VSS}
C {vsource.sym} 0 400 0 0 {name=Vclk value="pulse(0 \{vdd\} 8n 0.1n 0.1n 20n 1)" savecurrent=false}
C {lab_pin.sym} 0 370 0 1 {name=l21 lab=CLK_EXP}
C {lab_pin.sym} 0 430 0 1 {name=l22 lab=VSS}
C {vsource.sym} 100 400 0 0 {name=Vint value=\{level\} savecurrent=false}
C {lab_pin.sym} 100 370 0 1 {name=l23 lab=LEVEL}
C {lab_pin.sym} 100 430 0 1 {name=l24 lab=VSS}
C {res.sym} 100 250 0 0 {name=Rhold value=\{rhold\} m=1}
C {lab_pin.sym} 100 220 0 1 {name=l25 lab=VINT}
C {lab_pin.sym} 100 280 0 1 {name=l26 lab=LEVEL}
C {capa.sym} 200 400 0 0 {name=Cnode value=\{cnode\} m=1}
C {lab_pin.sym} 200 370 0 1 {name=l27 lab=VINT}
C {lab_pin.sym} 200 430 0 1 {name=l28 lab=VSS}
C {vsource.sym} 300 400 0 0 {name=Vsense value=0 savecurrent=false}
C {lab_pin.sym} 300 370 0 1 {name=l29 lab=VINT}
C {lab_pin.sym} 300 430 0 1 {name=l30 lab=VINTP}
C {capa.sym} 400 400 0 0 {name=Cshutter value=\{cshutter\} m=1}
C {lab_pin.sym} 400 370 0 1 {name=l31 lab=INT}
C {lab_pin.sym} 400 430 0 1 {name=l32 lab=VSS}
C {code_shown.sym} -500 600 0 0 {name=search only_toplevel=true
value="
.param level = \{vmid\}
.param rhold = 1m
.param rfeed = 1m
.param cshutter = 60f

* The integration node of the assembled blocks holds 6.37, 6.98 and
* 5.76 pF at tt, ss and ff: cint at the corner's MIM and 0.3 pF of
* devices and wiring.
.param cnode = \{cint * cap_carea / 1.5e-15 + 0.3p\}

* In the pixel's condition VINT holds its level on the node alone, from
* the operating point on.
.ic v(vint)=\{level\}

.csparam supply = \{vdd\}
.csparam reference = \{vmid\}
.csparam node = \{cnode\}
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
let c_node = node
wrdata exp_kick_setup.dat v_mid v_dd c_node

* ---- searches
* Each trial holds VINT at a level and strobes once at 8 ns. INT has fallen
* by 22 ns exactly when the latch decided that VINT lies above VMID.
* Condition 0 holds both inputs stiff, as exp_offset does; conditions 1
* and 2 leave VINT on the node and feed VMID through 2 kOhm and through
* 32 kOhm, one pixel's share of a 4x4 tile on one 2 kOhm feed.
set curplot = new
set trials = $curplot
let trial = vector(39)
let condition = vector(39) * 0
let level = vector(39) * 0
let above = vector(39) * 0
compose holds values 1e-3 1e15 1e15
compose feeds values 1e-3 2e3 32e3
let span = 0.025
let index = 0
let case = 0
while case < 3
  let hold = holds[case]
  let feed = feeds[case]
  alterparam rhold = $&hold
  alterparam rfeed = $&feed
  let low = reference - span
  let high = reference + span
  let step = 0
  while step < 13
    let try = (low + high) / 2
    if step = 0
      let try = low
    end
    if step = 1
      let try = high
    end
    alterparam level = $&try
    reset
    tran 20p 22n 0 50p
    set run = $curplot
    setplot $trials
    let last = length(\{$run\}.v(int)) - 1
    let stopped = \{$run\}.v(int)[last] lt supply / 2
    let condition[index] = case
    let level[index] = try
    let above[index] = stopped
    if step > 1
      if stopped
        let high = try
      else
        let low = try
      end
    end
    destroy $run
    let index = index + 1
    let step = step + 1
  end
  let case = case + 1
end
wrdata exp_kick_search.dat condition level above

* ---- edge
* One more strobe at each pixel condition's trip point reads the inputs
* just before the strobe, their least values up to the end of the latch's
* evaluate phase, VINT - VMID there, and the charge that the comparator
* drew from the node up to then. The evaluate phase ends where the mean of
* ON and OP falls to half the supply and the latch regenerates; at the
* trip point the outputs then hang for several nanoseconds while VMID
* recovers through its feed, which no longer bears on the decision.
let trip = vector(3) * 0
let case = 0
while case < 3
  let first = 13 * case
  let low = reference - span
  let high = reference + span
  let index = first + 2
  while index < first + 13
    if above[index]
      let high = level[index]
    else
      let low = level[index]
    end
    let index = index + 1
  end
  let trip[case] = (low + high) / 2
  let case = case + 1
end

set curplot = new
set edges = $curplot
let edge = vector(2)
let feed_ohm = vector(2) * 0
let int_before = vector(2) * 0
let mid_before = vector(2) * 0
let int_least = vector(2) * 0
let mid_least = vector(2) * 0
let difference_end = vector(2) * 0
let decided = vector(2) * 0
let charge_peak = vector(2) * 0
let case = 1
while case < 3
  let feed = \{$trials\}.feeds[case]
  let try = \{$trials\}.trip[case]
  alterparam rhold = 1e15
  alterparam rfeed = $&feed
  alterparam level = $&try
  reset
  tran 10p 22n 0 20p
  set run = $curplot
  let drawn = integ(i(vsense))
  let middle = (v(xdut.on) + v(xdut.op)) / 2
  let half = supply / 2
  meas tran finish when middle=$&half fall=1
  meas tran before_int find v(vint) at=7.9n
  meas tran before_mid find v(vmid) at=7.9n
  meas tran least_int min v(vint) from=7.9n to=$&finish
  meas tran least_mid min v(vmid) from=7.9n to=$&finish
  meas tran end_int find v(vint) at=$&finish
  meas tran end_mid find v(vmid) at=$&finish
  meas tran peak max drawn from=7.9n to=$&finish
  meas tran tail_end find v(xdut.ts) at=$&finish
  meas tran drain_end find v(xdut.p) at=$&finish
  setplot $edges
  let slot = case - 1
  let feed_ohm[slot] = feed
  let int_before[slot] = \{$run\}.before_int
  let mid_before[slot] = \{$run\}.before_mid
  let int_least[slot] = \{$run\}.least_int
  let mid_least[slot] = \{$run\}.least_mid
  let difference_end[slot] = \{$run\}.end_int - \{$run\}.end_mid
  let decided[slot] = \{$run\}.finish
  let charge_peak[slot] = \{$run\}.peak
  destroy $run
  let case = case + 1
end
wrdata exp_kick_edge.dat feed_ohm int_before mid_before int_least mid_least difference_end decided charge_peak
.endc
"}
