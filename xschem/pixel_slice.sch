v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1100 -500 0 0 {name=p1 lab=IIN}
C {ipin.sym} -1100 -460 0 0 {name=p2 lab=VDET}
C {ipin.sym} -1100 -420 0 0 {name=p3 lab=VLOW}
C {ipin.sym} -1100 -380 0 0 {name=p4 lab=VMID}
C {iopin.sym} -1100 -340 0 0 {name=p5 lab=VDUMP}
C {ipin.sym} -1100 -300 0 0 {name=p6 lab=IB_BDI}
C {ipin.sym} -1100 -260 0 0 {name=p7 lab=IB_CMP}
C {ipin.sym} -1100 -220 0 0 {name=p8 lab=IB_DIS}
C {ipin.sym} -1100 -180 0 0 {name=p9 lab=IB_FOL}
C {ipin.sym} -1100 -140 0 0 {name=p10 lab=CLK_EXP}
C {ipin.sym} -1100 -100 0 0 {name=p11 lab=BEGIN_EXP}
C {ipin.sym} -1100 -60 0 0 {name=p12 lab=BEGIN_MANT}
C {ipin.sym} -1100 -20 0 0 {name=p13 lab=RESET}
C {opin.sym} -1100 20 0 0 {name=p14 lab=INT}
C {opin.sym} -1100 60 0 0 {name=p15 lab=DIS}
C {opin.sym} -1100 100 0 0 {name=p16 lab=VMON}
C {iopin.sym} -1100 140 0 0 {name=p17 lab=VDD}
C {iopin.sym} -1100 180 0 0 {name=p18 lab=VSS}
C {iopin.sym} -1100 220 0 0 {name=p19 lab=VDD_FOL}
T {Pixel slice: the pixel and its monitor follower, whose loop is closed here} -1100 -620 0 0 0.3 0.3 {}
T {VINN is wired to VMON; the follower has no ground of its own, VSS_FOL is VSS} -1100 -580 0 0 0.2 0.2 {}
C {pixel.sym} -400 0 0 0 {name=XPIX}
C {lab_pin.sym} -520 -200 0 0 {name=l34 lab=IIN}
C {lab_pin.sym} -520 -160 0 0 {name=l35 lab=VDET}
C {lab_pin.sym} -520 -120 0 0 {name=l36 lab=VLOW}
C {lab_pin.sym} -520 -80 0 0 {name=l37 lab=VMID}
C {lab_pin.sym} -280 -20 0 1 {name=l38 lab=VDUMP}
C {lab_pin.sym} -520 -40 0 0 {name=l39 lab=IB_BDI}
C {lab_pin.sym} -520 0 0 0 {name=l40 lab=IB_CMP}
C {lab_pin.sym} -520 40 0 0 {name=l41 lab=IB_DIS}
C {lab_pin.sym} -520 80 0 0 {name=l42 lab=CLK_EXP}
C {lab_pin.sym} -520 120 0 0 {name=l43 lab=BEGIN_EXP}
C {lab_pin.sym} -520 160 0 0 {name=l44 lab=BEGIN_MANT}
C {lab_pin.sym} -520 200 0 0 {name=l45 lab=RESET}
C {lab_pin.sym} -280 20 0 1 {name=l46 lab=INT}
C {lab_pin.sym} -280 60 0 1 {name=l47 lab=DIS}
C {lab_pin.sym} -280 -60 0 1 {name=l48 lab=VINT}
C {lab_pin.sym} -400 -260 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -400 260 0 1 {name=l50 lab=VSS}
C {follower.sym} 200 0 0 0 {name=XFOL}
C {lab_pin.sym} 120 -40 0 0 {name=l51 lab=VINT}
C {lab_pin.sym} 120 0 0 0 {name=l52 lab=VMON}
C {lab_pin.sym} 280 0 0 1 {name=l53 lab=VMON}
C {lab_pin.sym} 120 40 0 0 {name=l54 lab=IB_FOL}
C {lab_pin.sym} 200 -100 0 1 {name=l55 lab=VDD_FOL}
C {lab_pin.sym} 200 100 0 1 {name=l56 lab=VSS}
