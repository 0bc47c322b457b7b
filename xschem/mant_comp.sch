v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -300 0 0 {name=p1 lab=VINT}
C {ipin.sym} -900 -260 0 0 {name=p2 lab=VLOW}
C {opin.sym} -900 -220 0 0 {name=p3 lab=DIS}
C {ipin.sym} -900 -180 0 0 {name=p4 lab=BEGIN_MANT}
C {ipin.sym} -900 -140 0 0 {name=p5 lab=RESET}
C {ipin.sym} -900 -100 0 0 {name=p6 lab=IB}
C {iopin.sym} -900 -60 0 0 {name=p7 lab=VDD}
C {iopin.sym} -900 -20 0 0 {name=p8 lab=VSS}
T {Mantissa comparator, discharge latch and power-up reset} -900 -420 0 0 0.3 0.3 {}
T {Input pair, ophlay::pair ABBA, A on VINT, dummies shorted on TAIL} -600 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -300 0 0 {name=MA
l=1u
w=8u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -580 -330 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -620 -300 0 0 {name=l2 lab=VINT}
C {lab_pin.sym} -580 -270 0 1 {name=l3 lab=O1}
C {lab_pin.sym} -580 -300 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -380 -300 0 0 {name=MB
l=1u
w=8u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -360 -330 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} -400 -300 0 0 {name=l6 lab=VLOW}
C {lab_pin.sym} -360 -270 0 1 {name=l7 lab=OL}
C {lab_pin.sym} -360 -300 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -300 0 0 {name=MDP
l=1u
w=8u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -140 -330 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} -180 -300 0 0 {name=l10 lab=TAIL}
C {lab_pin.sym} -140 -270 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} -140 -300 0 1 {name=l12 lab=VDD}
T {Loads, ophlay::mirror 2:2, diode on the VLOW side, dummies shorted on VSS} -600 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 50 0 0 {name=ML1
l=8u
w=2u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 20 0 1 {name=l13 lab=OL}
C {lab_pin.sym} -620 50 0 0 {name=l14 lab=OL}
C {lab_pin.sym} -580 80 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -580 50 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 50 0 0 {name=ML2
l=8u
w=2u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -360 20 0 1 {name=l17 lab=O1}
C {lab_pin.sym} -400 50 0 0 {name=l18 lab=OL}
C {lab_pin.sym} -360 80 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -360 50 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 50 0 0 {name=MDL
l=8u
w=2u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -140 20 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} -180 50 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} -140 80 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -140 50 0 1 {name=l24 lab=VSS}
T {Bias, ophlay::mirror 2:2 on NS and 2:8:2 on VDD, dummies shorted on each source} -600 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 400 0 0 {name=MB1
l=10u
w=2u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 370 0 1 {name=l25 lab=IB}
C {lab_pin.sym} -620 400 0 0 {name=l26 lab=IB}
C {lab_pin.sym} -580 430 0 1 {name=l27 lab=NS}
C {lab_pin.sym} -580 400 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 400 0 0 {name=MB2
l=10u
w=2u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -360 370 0 1 {name=l29 lab=BP}
C {lab_pin.sym} -400 400 0 0 {name=l30 lab=IB}
C {lab_pin.sym} -360 430 0 1 {name=l31 lab=NS}
C {lab_pin.sym} -360 400 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 400 0 0 {name=MDB
l=10u
w=2u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -140 370 0 1 {name=l33 lab=NS}
C {lab_pin.sym} -180 400 0 0 {name=l34 lab=NS}
C {lab_pin.sym} -140 430 0 1 {name=l35 lab=NS}
C {lab_pin.sym} -140 400 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 400 0 0 {name=MPB
l=5u
w=1u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 370 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 40 400 0 0 {name=l38 lab=BP}
C {lab_pin.sym} 80 430 0 1 {name=l39 lab=BP}
C {lab_pin.sym} 80 400 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 400 0 0 {name=MT
l=5u
w=1u
ng=1
m=8
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 370 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 260 400 0 0 {name=l42 lab=BP}
C {lab_pin.sym} 300 430 0 1 {name=l43 lab=TAIL}
C {lab_pin.sym} 300 400 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 400 0 0 {name=MP2
l=5u
w=1u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 370 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 480 400 0 0 {name=l46 lab=BP}
C {lab_pin.sym} 520 430 0 1 {name=l47 lab=X2}
C {lab_pin.sym} 520 400 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 400 0 0 {name=MDT
l=5u
w=1u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 370 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 700 400 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 740 430 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 740 400 0 1 {name=l52 lab=VDD}
T {Second stage and enable switches, single units} -600 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 750 0 0 {name=MN2
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 720 0 1 {name=l53 lab=X2}
C {lab_pin.sym} -620 750 0 0 {name=l54 lab=O1}
C {lab_pin.sym} -580 780 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} -580 750 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 750 0 0 {name=MEN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -360 720 0 1 {name=l57 lab=NS}
C {lab_pin.sym} -400 750 0 0 {name=l58 lab=EN}
C {lab_pin.sym} -360 780 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} -360 750 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 750 0 0 {name=MCL
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -140 720 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -180 750 0 0 {name=l62 lab=EN}
C {lab_pin.sym} -140 780 0 1 {name=l63 lab=IB}
C {lab_pin.sym} -140 750 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 750 0 0 {name=MPU
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 720 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 40 750 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 80 780 0 1 {name=l67 lab=BP}
C {lab_pin.sym} 80 750 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 750 0 0 {name=MPX
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 720 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 260 750 0 0 {name=l70 lab=EN}
C {lab_pin.sym} 300 780 0 1 {name=l71 lab=X2}
C {lab_pin.sym} 300 750 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 750 0 0 {name=MOD
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 720 0 1 {name=l73 lab=O1}
C {lab_pin.sym} 480 750 0 0 {name=l74 lab=DISB}
C {lab_pin.sym} 520 780 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 520 750 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 750 0 0 {name=MRS
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 720 0 1 {name=l77 lab=VINT}
C {lab_pin.sym} 700 750 0 0 {name=l78 lab=RESET}
C {lab_pin.sym} 740 780 0 1 {name=l79 lab=VLOW}
C {lab_pin.sym} 740 750 0 1 {name=l80 lab=VSS}
T {Output inverter and discharge latch, single units} -600 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 1100 0 0 {name=MI1
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -580 1070 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} -620 1100 0 0 {name=l82 lab=X2}
C {lab_pin.sym} -580 1130 0 1 {name=l83 lab=TRIP}
C {lab_pin.sym} -580 1100 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 1100 0 0 {name=MI2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -360 1070 0 1 {name=l85 lab=TRIP}
C {lab_pin.sym} -400 1100 0 0 {name=l86 lab=X2}
C {lab_pin.sym} -360 1130 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} -360 1100 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 1100 0 0 {name=MR1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -140 1070 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} -180 1100 0 0 {name=l90 lab=TRIP}
C {lab_pin.sym} -140 1130 0 1 {name=l91 lab=R1}
C {lab_pin.sym} -140 1100 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 1100 0 0 {name=MR2
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 1070 0 1 {name=l93 lab=R1}
C {lab_pin.sym} 40 1100 0 0 {name=l94 lab=RESET}
C {lab_pin.sym} 80 1130 0 1 {name=l95 lab=R2}
C {lab_pin.sym} 80 1100 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 1100 0 0 {name=MR3
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 1070 0 1 {name=l97 lab=R2}
C {lab_pin.sym} 260 1100 0 0 {name=l98 lab=DISB}
C {lab_pin.sym} 300 1130 0 1 {name=l99 lab=DIS}
C {lab_pin.sym} 300 1100 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1100 0 0 {name=MR4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 1070 0 1 {name=l101 lab=DIS}
C {lab_pin.sym} 480 1100 0 0 {name=l102 lab=TRIP}
C {lab_pin.sym} 520 1130 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 520 1100 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1100 0 0 {name=MR5
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 1070 0 1 {name=l105 lab=DIS}
C {lab_pin.sym} 700 1100 0 0 {name=l106 lab=RESET}
C {lab_pin.sym} 740 1130 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 740 1100 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1100 0 0 {name=MR6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 1070 0 1 {name=l109 lab=DIS}
C {lab_pin.sym} 920 1100 0 0 {name=l110 lab=DISB}
C {lab_pin.sym} 960 1130 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 960 1100 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 1300 0 0 {name=MS1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -580 1270 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} -620 1300 0 0 {name=l114 lab=BEGIN_MANT}
C {lab_pin.sym} -580 1330 0 1 {name=l115 lab=S1}
C {lab_pin.sym} -580 1300 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -380 1300 0 0 {name=MS2
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -360 1270 0 1 {name=l117 lab=S1}
C {lab_pin.sym} -400 1300 0 0 {name=l118 lab=DIS}
C {lab_pin.sym} -360 1330 0 1 {name=l119 lab=DISB}
C {lab_pin.sym} -360 1300 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 1300 0 0 {name=MS3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -140 1270 0 1 {name=l121 lab=DISB}
C {lab_pin.sym} -180 1300 0 0 {name=l122 lab=BEGIN_MANT}
C {lab_pin.sym} -140 1330 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} -140 1300 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 1300 0 0 {name=MS4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 1270 0 1 {name=l125 lab=DISB}
C {lab_pin.sym} 40 1300 0 0 {name=l126 lab=DIS}
C {lab_pin.sym} 80 1330 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 80 1300 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 1300 0 0 {name=ME1
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 1270 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 260 1300 0 0 {name=l130 lab=DISB}
C {lab_pin.sym} 300 1330 0 1 {name=l131 lab=EN}
C {lab_pin.sym} 300 1300 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1300 0 0 {name=ME2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 1270 0 1 {name=l133 lab=EN}
C {lab_pin.sym} 480 1300 0 0 {name=l134 lab=DISB}
C {lab_pin.sym} 520 1330 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 520 1300 0 1 {name=l136 lab=VSS}
