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
C {vsource.sym} -200 400 0 0 {name=Vreset value="pulse(\{vdd\} 0 2n 0.2n 0.2n 1 2)" savecurrent=false}
C {lab_pin.sym} -200 370 0 1 {name=l15 lab=RESET}
C {lab_pin.sym} -200 430 0 1 {name=l16 lab=VSS}
C {vsource.sym} -100 400 0 0 {name=Vbegin value="pulse(0 \{vdd\} 10n 0.2n 0.2n 5n 1)" savecurrent=false}
C {lab_pin.sym} -100 370 0 1 {name=l17 lab=BEGIN_EXP}
C {lab_pin.sym} -100 430 0 1 {name=l18 lab=VSS}
C {vsource.sym} 0 400 0 0 {name=Vclk value="pulse(0 \{vdd\} \{tstrobe\} 0.1n 0.1n 20n 1)" savecurrent=false}
C {lab_pin.sym} 0 370 0 1 {name=l19 lab=CLK_EXP}
C {lab_pin.sym} 0 430 0 1 {name=l20 lab=VSS}
C {vsource.sym} 100 400 0 0 {name=Vint value="pwl(0 \{vmid + overdrive - slope * tstrobe\} \{tstrobe + 40n\} \{vmid + overdrive + slope * 40n\})" savecurrent=false}
C {lab_pin.sym} 100 370 0 1 {name=l21 lab=VINT}
C {lab_pin.sym} 100 430 0 1 {name=l22 lab=VSS}
C {capa.sym} 200 400 0 0 {name=Cshutter value=\{cshutter\} m=1}
C {lab_pin.sym} 200 370 0 1 {name=l23 lab=INT}
C {lab_pin.sym} 200 430 0 1 {name=l24 lab=VSS}
C {code_shown.sym} -500 600 0 0 {name=strobes only_toplevel=true
value="
.param tstrobe = 40n
.param overdrive = 0.02
.param slope = 5meg

* Cshutter stands for the gates that INT drives in bdi, four 10 um wide
* switch and inverter devices.
.param cshutter = 60f

* Ramps of the bottom and top of exponent k = 0: V_mid reached in 100 ns,
* and 50 uA on the capacitor at the corner's MIM.
.csparam threshold = \{vdd / 2\}
.csparam ramp_bottom = \{(vmid - vlow) / 100n\}
.csparam ramp_top = \{50u / (cint * cap_carea / 1.5e-15)\}
.csparam overdrive_most = \{vhigh - vmid\}
.option reltol=1e-4

.control
set numdgt = 12
set wr_singlescale
set wr_vecnames

* ---- setup
set curplot = new
let item = vector(1)
let slope_bottom = ramp_bottom
let slope_top = ramp_top
let v_most = overdrive_most
wrdata exp_delay_setup.dat slope_bottom slope_top v_most

* ---- runs
* The largest step is 25 ps. At tt and ss it moved each delay by under
* 0.4 ps and the spread by under 0.01 ps from the 10 ps step, in well under
* half the time.
* INT falls at the delayed strobe once the latch has decided, so the time
* from the strobe edge to the fall of INT is read at every overdrive. The
* margin is the time from the decision (DEC rising) to the delayed strobe.
set curplot = new
set runs = $curplot
let run = vector(14)
let count = length(run)
let slope = vector(count) * 0
let overdrive = vector(count) * 0
let delay = vector(count) * 0
let margin = vector(count) * 0
compose levels values 0.02 0.05 0.1 0.2 0.3 0.4 0.5
let levels[6] = overdrive_most
let index = 0
while index < count
  let rate = ramp_bottom
  if index ge 7
    let rate = ramp_top
  end
  let level = levels[index % 7]
  alterparam slope = $&rate
  alterparam overdrive = $&level
  reset
  tran 10p 70n 0 25p
  meas tran edge when v(clk_exp)=$&threshold rise=1
  meas tran shut when v(int)=$&threshold fall=1
  meas tran decide when v(xdut.dec)=$&threshold rise=1
  meas tran delayed when v(xdut.clkdb)=$&threshold fall=1
  set trial = $curplot
  setplot $runs
  let slope[index] = rate
  let overdrive[index] = level
  let delay[index] = \{$trial\}.shut - \{$trial\}.edge
  let margin[index] = \{$trial\}.delayed - \{$trial\}.decide
  destroy $trial
  let index = index + 1
end
wrdata exp_delay.dat slope overdrive delay margin
.endc
"}
