v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -300 0 0 {name=p1 lab=VINT}
C {ipin.sym} -900 -260 0 0 {name=p2 lab=VMID}
C {opin.sym} -900 -220 0 0 {name=p3 lab=INT}
C {ipin.sym} -900 -180 0 0 {name=p4 lab=CLK_EXP}
C {ipin.sym} -900 -140 0 0 {name=p5 lab=BEGIN_EXP}
C {ipin.sym} -900 -100 0 0 {name=p6 lab=RESET}
C {iopin.sym} -900 -60 0 0 {name=p7 lab=VDD}
C {iopin.sym} -900 -20 0 0 {name=p8 lab=VSS}
T {Exponent comparator, delayed stop and integration latch} -900 -420 0 0 0.3 0.3 {}
T {Input pair, ophlay::pair ABBAABBA, A on VINT, dummies shorted on TS} -600 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -300 0 0 {name=M1
l=1u
w=8u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 -330 0 1 {name=l1 lab=P}
C {lab_pin.sym} -620 -300 0 0 {name=l2 lab=VINT}
C {lab_pin.sym} -580 -270 0 1 {name=l3 lab=TS}
C {lab_pin.sym} -580 -300 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 -300 0 0 {name=M2
l=1u
w=8u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -360 -330 0 1 {name=l5 lab=Q}
C {lab_pin.sym} -400 -300 0 0 {name=l6 lab=VMID}
C {lab_pin.sym} -360 -270 0 1 {name=l7 lab=TS}
C {lab_pin.sym} -360 -300 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 -300 0 0 {name=MDP
l=1u
w=8u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -140 -330 0 1 {name=l9 lab=TS}
C {lab_pin.sym} -180 -300 0 0 {name=l10 lab=TS}
C {lab_pin.sym} -140 -270 0 1 {name=l11 lab=TS}
C {lab_pin.sym} -140 -300 0 1 {name=l12 lab=VSS}
T {Latch, single units} -600 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 50 0 0 {name=MT
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 20 0 1 {name=l13 lab=TS}
C {lab_pin.sym} -620 50 0 0 {name=l14 lab=CLKG}
C {lab_pin.sym} -580 80 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -580 50 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 50 0 0 {name=M3
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -360 20 0 1 {name=l17 lab=ON}
C {lab_pin.sym} -400 50 0 0 {name=l18 lab=OP}
C {lab_pin.sym} -360 80 0 1 {name=l19 lab=P}
C {lab_pin.sym} -360 50 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 50 0 0 {name=M4
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -140 20 0 1 {name=l21 lab=OP}
C {lab_pin.sym} -180 50 0 0 {name=l22 lab=ON}
C {lab_pin.sym} -140 80 0 1 {name=l23 lab=Q}
C {lab_pin.sym} -140 50 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 50 0 0 {name=M5
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 20 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 40 50 0 0 {name=l26 lab=OP}
C {lab_pin.sym} 80 80 0 1 {name=l27 lab=ON}
C {lab_pin.sym} 80 50 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 50 0 0 {name=M6
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 20 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 260 50 0 0 {name=l30 lab=ON}
C {lab_pin.sym} 300 80 0 1 {name=l31 lab=OP}
C {lab_pin.sym} 300 50 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 50 0 0 {name=M7
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 20 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 480 50 0 0 {name=l34 lab=CLKG}
C {lab_pin.sym} 520 80 0 1 {name=l35 lab=ON}
C {lab_pin.sym} 520 50 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 50 0 0 {name=M8
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 20 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 700 50 0 0 {name=l38 lab=CLKG}
C {lab_pin.sym} 740 80 0 1 {name=l39 lab=OP}
C {lab_pin.sym} 740 50 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 50 0 0 {name=M9
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 960 20 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 920 50 0 0 {name=l42 lab=CLKG}
C {lab_pin.sym} 960 80 0 1 {name=l43 lab=P}
C {lab_pin.sym} 960 50 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 250 0 0 {name=M10
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -580 220 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -620 250 0 0 {name=l46 lab=CLKG}
C {lab_pin.sym} -580 280 0 1 {name=l47 lab=Q}
C {lab_pin.sym} -580 250 0 1 {name=l48 lab=VDD}
T {Strobe gating and decision, single units} -600 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 600 0 0 {name=MC1
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -580 570 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -620 600 0 0 {name=l50 lab=CLK_EXP}
C {lab_pin.sym} -580 630 0 1 {name=l51 lab=CLKB}
C {lab_pin.sym} -580 600 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 600 0 0 {name=MC2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -360 570 0 1 {name=l53 lab=CLKB}
C {lab_pin.sym} -400 600 0 0 {name=l54 lab=CLK_EXP}
C {lab_pin.sym} -360 630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} -360 600 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 600 0 0 {name=MG1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -140 570 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -180 600 0 0 {name=l58 lab=CLKB}
C {lab_pin.sym} -140 630 0 1 {name=l59 lab=G1}
C {lab_pin.sym} -140 600 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 600 0 0 {name=MG2
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 570 0 1 {name=l61 lab=G1}
C {lab_pin.sym} 40 600 0 0 {name=l62 lab=INTB}
C {lab_pin.sym} 80 630 0 1 {name=l63 lab=CLKG}
C {lab_pin.sym} 80 600 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 600 0 0 {name=MG3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 570 0 1 {name=l65 lab=CLKG}
C {lab_pin.sym} 260 600 0 0 {name=l66 lab=CLKB}
C {lab_pin.sym} 300 630 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 300 600 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 600 0 0 {name=MG4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 570 0 1 {name=l69 lab=CLKG}
C {lab_pin.sym} 480 600 0 0 {name=l70 lab=INTB}
C {lab_pin.sym} 520 630 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 520 600 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 600 0 0 {name=MO1
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 570 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 700 600 0 0 {name=l74 lab=ON}
C {lab_pin.sym} 740 630 0 1 {name=l75 lab=DEC}
C {lab_pin.sym} 740 600 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 600 0 0 {name=MO2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 570 0 1 {name=l77 lab=DEC}
C {lab_pin.sym} 920 600 0 0 {name=l78 lab=ON}
C {lab_pin.sym} 960 630 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 960 600 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 800 0 0 {name=MO3
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -580 770 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} -620 800 0 0 {name=l82 lab=OP}
C {lab_pin.sym} -580 830 0 1 {name=l83 lab=DECQ}
C {lab_pin.sym} -580 800 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 800 0 0 {name=MO4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -360 770 0 1 {name=l85 lab=DECQ}
C {lab_pin.sym} -400 800 0 0 {name=l86 lab=OP}
C {lab_pin.sym} -360 830 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} -360 800 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 800 0 0 {name=MO5
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -140 770 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} -180 800 0 0 {name=l90 lab=DEC}
C {lab_pin.sym} -140 830 0 1 {name=l91 lab=DECB}
C {lab_pin.sym} -140 800 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 800 0 0 {name=MO6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 770 0 1 {name=l93 lab=DECB}
C {lab_pin.sym} 40 800 0 0 {name=l94 lab=DEC}
C {lab_pin.sym} 80 830 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 80 800 0 1 {name=l96 lab=VSS}
T {Delayed strobe, single units} -600 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 1150 0 0 {name=MD1
l=1.7u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -580 1120 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} -620 1150 0 0 {name=l98 lab=CLKG}
C {lab_pin.sym} -580 1180 0 1 {name=l99 lab=D1}
C {lab_pin.sym} -580 1150 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 1150 0 0 {name=MD2
l=1.7u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -360 1120 0 1 {name=l101 lab=D1}
C {lab_pin.sym} -400 1150 0 0 {name=l102 lab=CLKG}
C {lab_pin.sym} -360 1180 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} -360 1150 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 1150 0 0 {name=MD3
l=1.7u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -140 1120 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} -180 1150 0 0 {name=l106 lab=D1}
C {lab_pin.sym} -140 1180 0 1 {name=l107 lab=D2}
C {lab_pin.sym} -140 1150 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 1150 0 0 {name=MD4
l=1.7u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 1120 0 1 {name=l109 lab=D2}
C {lab_pin.sym} 40 1150 0 0 {name=l110 lab=D1}
C {lab_pin.sym} 80 1180 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 80 1150 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 1150 0 0 {name=MD5
l=1.7u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 1120 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 260 1150 0 0 {name=l114 lab=D2}
C {lab_pin.sym} 300 1180 0 1 {name=l115 lab=D3}
C {lab_pin.sym} 300 1150 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1150 0 0 {name=MD6
l=1.7u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 1120 0 1 {name=l117 lab=D3}
C {lab_pin.sym} 480 1150 0 0 {name=l118 lab=D2}
C {lab_pin.sym} 520 1180 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 520 1150 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1150 0 0 {name=MD7
l=1.7u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 1120 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 700 1150 0 0 {name=l122 lab=D3}
C {lab_pin.sym} 740 1180 0 1 {name=l123 lab=D4}
C {lab_pin.sym} 740 1150 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1150 0 0 {name=MD8
l=1.7u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 1120 0 1 {name=l125 lab=D4}
C {lab_pin.sym} 920 1150 0 0 {name=l126 lab=D3}
C {lab_pin.sym} 960 1180 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 960 1150 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 1350 0 0 {name=MD9
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -580 1320 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} -620 1350 0 0 {name=l130 lab=D4}
C {lab_pin.sym} -580 1380 0 1 {name=l131 lab=CLKDB}
C {lab_pin.sym} -580 1350 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 1350 0 0 {name=MD10
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -360 1320 0 1 {name=l133 lab=CLKDB}
C {lab_pin.sym} -400 1350 0 0 {name=l134 lab=D4}
C {lab_pin.sym} -360 1380 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} -360 1350 0 1 {name=l136 lab=VSS}
T {Stop and integration latch, single units} -600 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 1700 0 0 {name=MS1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -580 1670 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} -620 1700 0 0 {name=l138 lab=DECB}
C {lab_pin.sym} -580 1730 0 1 {name=l139 lab=S1}
C {lab_pin.sym} -580 1700 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -380 1700 0 0 {name=MS2
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -360 1670 0 1 {name=l141 lab=S1}
C {lab_pin.sym} -400 1700 0 0 {name=l142 lab=CLKDB}
C {lab_pin.sym} -360 1730 0 1 {name=l143 lab=STOP}
C {lab_pin.sym} -360 1700 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 1700 0 0 {name=MS3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -140 1670 0 1 {name=l145 lab=STOP}
C {lab_pin.sym} -180 1700 0 0 {name=l146 lab=DECB}
C {lab_pin.sym} -140 1730 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} -140 1700 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 1700 0 0 {name=MS4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 1670 0 1 {name=l149 lab=STOP}
C {lab_pin.sym} 40 1700 0 0 {name=l150 lab=CLKDB}
C {lab_pin.sym} 80 1730 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 80 1700 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 1700 0 0 {name=ML1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 1670 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 260 1700 0 0 {name=l154 lab=STOP}
C {lab_pin.sym} 300 1730 0 1 {name=l155 lab=L1}
C {lab_pin.sym} 300 1700 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1700 0 0 {name=ML2
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 1670 0 1 {name=l157 lab=L1}
C {lab_pin.sym} 480 1700 0 0 {name=l158 lab=RESET}
C {lab_pin.sym} 520 1730 0 1 {name=l159 lab=L2}
C {lab_pin.sym} 520 1700 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1700 0 0 {name=ML3
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 1670 0 1 {name=l161 lab=L2}
C {lab_pin.sym} 700 1700 0 0 {name=l162 lab=INTB}
C {lab_pin.sym} 740 1730 0 1 {name=l163 lab=INT}
C {lab_pin.sym} 740 1700 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1700 0 0 {name=ML4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 1670 0 1 {name=l165 lab=INT}
C {lab_pin.sym} 920 1700 0 0 {name=l166 lab=STOP}
C {lab_pin.sym} 960 1730 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 960 1700 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 1900 0 0 {name=ML5
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 1870 0 1 {name=l169 lab=INT}
C {lab_pin.sym} -620 1900 0 0 {name=l170 lab=RESET}
C {lab_pin.sym} -580 1930 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} -580 1900 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 1900 0 0 {name=ML6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -360 1870 0 1 {name=l173 lab=INT}
C {lab_pin.sym} -400 1900 0 0 {name=l174 lab=INTB}
C {lab_pin.sym} -360 1930 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} -360 1900 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 1900 0 0 {name=ML7
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -140 1870 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} -180 1900 0 0 {name=l178 lab=BEGIN_EXP}
C {lab_pin.sym} -140 1930 0 1 {name=l179 lab=L3}
C {lab_pin.sym} -140 1900 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 1900 0 0 {name=ML8
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 1870 0 1 {name=l181 lab=L3}
C {lab_pin.sym} 40 1900 0 0 {name=l182 lab=INT}
C {lab_pin.sym} 80 1930 0 1 {name=l183 lab=INTB}
C {lab_pin.sym} 80 1900 0 1 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1900 0 0 {name=ML9
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 1870 0 1 {name=l185 lab=INTB}
C {lab_pin.sym} 260 1900 0 0 {name=l186 lab=BEGIN_EXP}
C {lab_pin.sym} 300 1930 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 300 1900 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1900 0 0 {name=ML10
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 1870 0 1 {name=l189 lab=INTB}
C {lab_pin.sym} 480 1900 0 0 {name=l190 lab=INT}
C {lab_pin.sym} 520 1930 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 520 1900 0 1 {name=l192 lab=VSS}
T {VMID decoupling, the units of cint, over the devices} 100 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=CV
model=cap_cmim
w=15.89u
l=15.89u
m=16
spiceprefix=X
}
C {lab_pin.sym} 200 -330 0 1 {name=l193 lab=VMID}
C {lab_pin.sym} 200 -270 0 1 {name=l194 lab=VSS}
