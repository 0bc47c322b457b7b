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
C {ipin.sym} -1100 -180 0 0 {name=p9 lab=CLK_EXP}
C {ipin.sym} -1100 -140 0 0 {name=p10 lab=BEGIN_EXP}
C {ipin.sym} -1100 -100 0 0 {name=p11 lab=BEGIN_MANT}
C {ipin.sym} -1100 -60 0 0 {name=p12 lab=RESET}
C {opin.sym} -1100 -20 0 0 {name=p13 lab=INT}
C {opin.sym} -1100 20 0 0 {name=p14 lab=DIS}
C {iopin.sym} -1100 60 0 0 {name=p15 lab=VINT}
C {iopin.sym} -1100 100 0 0 {name=p16 lab=VDD}
C {iopin.sym} -1100 140 0 0 {name=p17 lab=VSS}
T {Pixel: the slice without the follower, the cell that an array tiles} -1100 -620 0 0 0.3 0.3 {}
T {The BDI op-amp output and the common-gate gate are joined here on CG} -1100 -580 0 0 0.2 0.2 {}
C {bdi.sym} -500 -200 0 0 {name=XBDI}
C {lab_pin.sym} -590 -260 0 0 {name=l1 lab=IIN}
C {lab_pin.sym} -590 -220 0 0 {name=l2 lab=VDET}
C {lab_pin.sym} -410 -260 0 1 {name=l3 lab=CG}
C {lab_pin.sym} -410 -140 0 1 {name=l4 lab=CG}
C {lab_pin.sym} -410 -220 0 1 {name=l5 lab=VINT}
C {lab_pin.sym} -410 -180 0 1 {name=l6 lab=VDUMP}
C {lab_pin.sym} -590 -180 0 0 {name=l7 lab=INT}
C {lab_pin.sym} -590 -140 0 0 {name=l8 lab=IB_BDI}
C {lab_pin.sym} -500 -320 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -500 -80 0 1 {name=l10 lab=VSS}
C {cint.sym} -200 -200 0 0 {name=XCINT}
C {lab_pin.sym} -200 -250 0 1 {name=l11 lab=VINT}
C {lab_pin.sym} -200 -150 0 1 {name=l12 lab=VSS}
C {dis_source.sym} 100 -200 0 0 {name=XDIS}
C {lab_pin.sym} 20 -220 0 0 {name=l13 lab=IB_DIS}
C {lab_pin.sym} 180 -200 0 1 {name=l14 lab=VINT}
C {lab_pin.sym} 20 -180 0 0 {name=l15 lab=DIS}
C {lab_pin.sym} 100 -270 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 100 -130 0 1 {name=l17 lab=VSS}
C {mant_comp.sym} -500 300 0 0 {name=XMANT}
C {lab_pin.sym} -600 220 0 0 {name=l18 lab=VINT}
C {lab_pin.sym} -600 260 0 0 {name=l19 lab=VLOW}
C {lab_pin.sym} -400 300 0 1 {name=l20 lab=DIS}
C {lab_pin.sym} -600 300 0 0 {name=l21 lab=BEGIN_MANT}
C {lab_pin.sym} -600 340 0 0 {name=l22 lab=RESET}
C {lab_pin.sym} -600 380 0 0 {name=l23 lab=IB_CMP}
C {lab_pin.sym} -500 160 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} -500 440 0 1 {name=l25 lab=VSS}
C {exp_comp.sym} 0 300 0 0 {name=XEXP}
C {lab_pin.sym} -100 220 0 0 {name=l26 lab=VINT}
C {lab_pin.sym} -100 260 0 0 {name=l27 lab=VMID}
C {lab_pin.sym} 100 300 0 1 {name=l28 lab=INT}
C {lab_pin.sym} -100 300 0 0 {name=l29 lab=CLK_EXP}
C {lab_pin.sym} -100 340 0 0 {name=l30 lab=BEGIN_EXP}
C {lab_pin.sym} -100 380 0 0 {name=l31 lab=RESET}
C {lab_pin.sym} 0 160 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 0 440 0 1 {name=l33 lab=VSS}
