v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1600 -600 0 0 {name=p1 lab=VINP}
C {ipin.sym} -1600 -560 0 0 {name=p2 lab=VINN}
C {opin.sym} -1600 -520 0 0 {name=p3 lab=VOUT}
C {ipin.sym} -1600 -480 0 0 {name=p4 lab=IB}
C {iopin.sym} -1600 -440 0 0 {name=p5 lab=VDD_FOL}
C {iopin.sym} -1600 -400 0 0 {name=p6 lab=VSS_FOL}
T {Rail-to-rail class-AB follower, complementary pairs into a folded cascode} -1600 -800 0 0 0.3 0.3 {}
T {Bias from IB: tail, folding and stack currents, cascode gates CP and CN} -1250 -720 0 0 0.25 0.25 {}
T {Complementary input pairs} -1250 80 0 0 0.25 0.25 {}
T {Folded cascode summing stage, PMOS mirror on B1} -250 -720 0 0 0.25 0.25 {}
T {Floating current source, class-AB control and its two stacks} -250 80 0 0 0.25 0.25 {}
T {Output devices and Miller capacitors to the cascode sources} 750 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1200 -600 0 0 {name=MB1
l=10u
w=1u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1180 -630 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -1220 -600 0 0 {name=l2 lab=IB}
C {lab_pin.sym} -1180 -570 0 1 {name=l3 lab=VSS_FOL}
C {lab_pin.sym} -1180 -600 0 1 {name=l4 lab=VSS_FOL}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 -600 0 0 {name=MNT
l=10u
w=1u
ng=1
m=6
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -980 -630 0 1 {name=l5 lab=TN}
C {lab_pin.sym} -1020 -600 0 0 {name=l6 lab=IB}
C {lab_pin.sym} -980 -570 0 1 {name=l7 lab=VSS_FOL}
C {lab_pin.sym} -980 -600 0 1 {name=l8 lab=VSS_FOL}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 -600 0 0 {name=MN3
l=10u
w=1u
ng=1
m=5
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -780 -630 0 1 {name=l9 lab=C1}
C {lab_pin.sym} -820 -600 0 0 {name=l10 lab=IB}
C {lab_pin.sym} -780 -570 0 1 {name=l11 lab=VSS_FOL}
C {lab_pin.sym} -780 -600 0 1 {name=l12 lab=VSS_FOL}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -600 0 0 {name=MN4
l=10u
w=1u
ng=1
m=5
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 -630 0 1 {name=l13 lab=C2}
C {lab_pin.sym} -620 -600 0 0 {name=l14 lab=IB}
C {lab_pin.sym} -580 -570 0 1 {name=l15 lab=VSS_FOL}
C {lab_pin.sym} -580 -600 0 1 {name=l16 lab=VSS_FOL}
C {sg13g2_pr/sg13_hv_nmos.sym} -1200 -440 0 0 {name=MB2
l=10u
w=1u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1180 -470 0 1 {name=l17 lab=PB}
C {lab_pin.sym} -1220 -440 0 0 {name=l18 lab=IB}
C {lab_pin.sym} -1180 -410 0 1 {name=l19 lab=VSS_FOL}
C {lab_pin.sym} -1180 -440 0 1 {name=l20 lab=VSS_FOL}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 -440 0 0 {name=MB3
l=10u
w=1u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -980 -470 0 1 {name=l21 lab=ABP}
C {lab_pin.sym} -1020 -440 0 0 {name=l22 lab=IB}
C {lab_pin.sym} -980 -410 0 1 {name=l23 lab=VSS_FOL}
C {lab_pin.sym} -980 -440 0 1 {name=l24 lab=VSS_FOL}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 -440 0 0 {name=MB4
l=10u
w=1u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -780 -470 0 1 {name=l25 lab=CP}
C {lab_pin.sym} -820 -440 0 0 {name=l26 lab=IB}
C {lab_pin.sym} -780 -410 0 1 {name=l27 lab=VSS_FOL}
C {lab_pin.sym} -780 -440 0 1 {name=l28 lab=VSS_FOL}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -440 0 0 {name=MNC
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 -470 0 1 {name=l29 lab=CN}
C {lab_pin.sym} -620 -440 0 0 {name=l30 lab=CN}
C {lab_pin.sym} -580 -410 0 1 {name=l31 lab=VSS_FOL}
C {lab_pin.sym} -580 -440 0 1 {name=l32 lab=VSS_FOL}
C {sg13g2_pr/sg13_hv_pmos.sym} -1200 -280 0 0 {name=MPB
l=2u
w=4u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -1180 -310 0 1 {name=l33 lab=VDD_FOL}
C {lab_pin.sym} -1220 -280 0 0 {name=l34 lab=PB}
C {lab_pin.sym} -1180 -250 0 1 {name=l35 lab=PB}
C {lab_pin.sym} -1180 -280 0 1 {name=l36 lab=VDD_FOL}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -280 0 0 {name=MPT
l=2u
w=4u
ng=1
m=6
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -980 -310 0 1 {name=l37 lab=VDD_FOL}
C {lab_pin.sym} -1020 -280 0 0 {name=l38 lab=PB}
C {lab_pin.sym} -980 -250 0 1 {name=l39 lab=TP}
C {lab_pin.sym} -980 -280 0 1 {name=l40 lab=VDD_FOL}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 -280 0 0 {name=MPB2
l=2u
w=4u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -780 -310 0 1 {name=l41 lab=VDD_FOL}
C {lab_pin.sym} -820 -280 0 0 {name=l42 lab=PB}
C {lab_pin.sym} -780 -250 0 1 {name=l43 lab=ABN}
C {lab_pin.sym} -780 -280 0 1 {name=l44 lab=VDD_FOL}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -280 0 0 {name=MPB3
l=2u
w=4u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -580 -310 0 1 {name=l45 lab=VDD_FOL}
C {lab_pin.sym} -620 -280 0 0 {name=l46 lab=PB}
C {lab_pin.sym} -580 -250 0 1 {name=l47 lab=CN}
C {lab_pin.sym} -580 -280 0 1 {name=l48 lab=VDD_FOL}
C {sg13g2_pr/sg13_hv_pmos.sym} -1200 -120 0 0 {name=MPC
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -1180 -150 0 1 {name=l49 lab=VDD_FOL}
C {lab_pin.sym} -1220 -120 0 0 {name=l50 lab=CP}
C {lab_pin.sym} -1180 -90 0 1 {name=l51 lab=CP}
C {lab_pin.sym} -1180 -120 0 1 {name=l52 lab=VDD_FOL}
C {sg13g2_pr/sg13_hv_nmos.sym} -1200 200 0 0 {name=MN1
l=3u
w=10u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1180 170 0 1 {name=l53 lab=A2}
C {lab_pin.sym} -1220 200 0 0 {name=l54 lab=VINP}
C {lab_pin.sym} -1180 230 0 1 {name=l55 lab=TN}
C {lab_pin.sym} -1180 200 0 1 {name=l56 lab=VSS_FOL}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 200 0 0 {name=MN2
l=3u
w=10u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -980 170 0 1 {name=l57 lab=A1}
C {lab_pin.sym} -1020 200 0 0 {name=l58 lab=VINN}
C {lab_pin.sym} -980 230 0 1 {name=l59 lab=TN}
C {lab_pin.sym} -980 200 0 1 {name=l60 lab=VSS_FOL}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 200 0 0 {name=MP1
l=1.5u
w=10u
ng=1
m=8
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -780 170 0 1 {name=l61 lab=TP}
C {lab_pin.sym} -820 200 0 0 {name=l62 lab=VINP}
C {lab_pin.sym} -780 230 0 1 {name=l63 lab=C2}
C {lab_pin.sym} -780 200 0 1 {name=l64 lab=VDD_FOL}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 200 0 0 {name=MP2
l=1.5u
w=10u
ng=1
m=8
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -580 170 0 1 {name=l65 lab=TP}
C {lab_pin.sym} -620 200 0 0 {name=l66 lab=VINN}
C {lab_pin.sym} -580 230 0 1 {name=l67 lab=C1}
C {lab_pin.sym} -580 200 0 1 {name=l68 lab=VDD_FOL}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -600 0 0 {name=MP3
l=10u
w=2u
ng=1
m=8
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 -630 0 1 {name=l69 lab=VDD_FOL}
C {lab_pin.sym} -220 -600 0 0 {name=l70 lab=B1}
C {lab_pin.sym} -180 -570 0 1 {name=l71 lab=A1}
C {lab_pin.sym} -180 -600 0 1 {name=l72 lab=VDD_FOL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MP4
l=10u
w=2u
ng=1
m=8
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -630 0 1 {name=l73 lab=VDD_FOL}
C {lab_pin.sym} -20 -600 0 0 {name=l74 lab=B1}
C {lab_pin.sym} 20 -570 0 1 {name=l75 lab=A2}
C {lab_pin.sym} 20 -600 0 1 {name=l76 lab=VDD_FOL}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -600 0 0 {name=MP5
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -630 0 1 {name=l77 lab=A1}
C {lab_pin.sym} 180 -600 0 0 {name=l78 lab=CP}
C {lab_pin.sym} 220 -570 0 1 {name=l79 lab=B1}
C {lab_pin.sym} 220 -600 0 1 {name=l80 lab=VDD_FOL}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -600 0 0 {name=MP6
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -630 0 1 {name=l81 lab=A2}
C {lab_pin.sym} 380 -600 0 0 {name=l82 lab=CP}
C {lab_pin.sym} 420 -570 0 1 {name=l83 lab=B2}
C {lab_pin.sym} 420 -600 0 1 {name=l84 lab=VDD_FOL}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -440 0 0 {name=MN5
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 -470 0 1 {name=l85 lab=D1}
C {lab_pin.sym} -220 -440 0 0 {name=l86 lab=CN}
C {lab_pin.sym} -180 -410 0 1 {name=l87 lab=C1}
C {lab_pin.sym} -180 -440 0 1 {name=l88 lab=VSS_FOL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -440 0 0 {name=MN6
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -470 0 1 {name=l89 lab=D2}
C {lab_pin.sym} -20 -440 0 0 {name=l90 lab=CN}
C {lab_pin.sym} 20 -410 0 1 {name=l91 lab=C2}
C {lab_pin.sym} 20 -440 0 1 {name=l92 lab=VSS_FOL}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 200 0 0 {name=MP7
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 170 0 1 {name=l93 lab=B1}
C {lab_pin.sym} -220 200 0 0 {name=l94 lab=ABP}
C {lab_pin.sym} -180 230 0 1 {name=l95 lab=D1}
C {lab_pin.sym} -180 200 0 1 {name=l96 lab=VDD_FOL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN7
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l97 lab=B1}
C {lab_pin.sym} -20 200 0 0 {name=l98 lab=ABN}
C {lab_pin.sym} 20 230 0 1 {name=l99 lab=D1}
C {lab_pin.sym} 20 200 0 1 {name=l100 lab=VSS_FOL}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MP8
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=l101 lab=B2}
C {lab_pin.sym} 180 200 0 0 {name=l102 lab=ABP}
C {lab_pin.sym} 220 230 0 1 {name=l103 lab=D2}
C {lab_pin.sym} 220 200 0 1 {name=l104 lab=VDD_FOL}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MN8
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 1 {name=l105 lab=B2}
C {lab_pin.sym} 380 200 0 0 {name=l106 lab=ABN}
C {lab_pin.sym} 420 230 0 1 {name=l107 lab=D2}
C {lab_pin.sym} 420 200 0 1 {name=l108 lab=VSS_FOL}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 360 0 0 {name=MPR1
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 330 0 1 {name=l109 lab=VDD_FOL}
C {lab_pin.sym} -220 360 0 0 {name=l110 lab=PR}
C {lab_pin.sym} -180 390 0 1 {name=l111 lab=PR}
C {lab_pin.sym} -180 360 0 1 {name=l112 lab=VDD_FOL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 360 0 0 {name=MPR2
l=1u
w=4u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 330 0 1 {name=l113 lab=PR}
C {lab_pin.sym} -20 360 0 0 {name=l114 lab=ABP}
C {lab_pin.sym} 20 390 0 1 {name=l115 lab=ABP}
C {lab_pin.sym} 20 360 0 1 {name=l116 lab=VDD_FOL}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 360 0 0 {name=MNR2
l=1u
w=4u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 330 0 1 {name=l117 lab=ABN}
C {lab_pin.sym} 180 360 0 0 {name=l118 lab=ABN}
C {lab_pin.sym} 220 390 0 1 {name=l119 lab=NR}
C {lab_pin.sym} 220 360 0 1 {name=l120 lab=VSS_FOL}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 360 0 0 {name=MNR1
l=1.2u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 330 0 1 {name=l121 lab=NR}
C {lab_pin.sym} 380 360 0 0 {name=l122 lab=NR}
C {lab_pin.sym} 420 390 0 1 {name=l123 lab=VSS_FOL}
C {lab_pin.sym} 420 360 0 1 {name=l124 lab=VSS_FOL}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -600 0 0 {name=MPO
l=0.4u
w=0.6u
ng=1
m=20
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -630 0 1 {name=l125 lab=VDD_FOL}
C {lab_pin.sym} 780 -600 0 0 {name=l126 lab=B2}
C {lab_pin.sym} 820 -570 0 1 {name=l127 lab=VOUT}
C {lab_pin.sym} 820 -600 0 1 {name=l128 lab=VDD_FOL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -600 0 0 {name=MNO
l=1.2u
w=0.6u
ng=1
m=20
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -630 0 1 {name=l129 lab=VOUT}
C {lab_pin.sym} 980 -600 0 0 {name=l130 lab=D2}
C {lab_pin.sym} 1020 -570 0 1 {name=l131 lab=VSS_FOL}
C {lab_pin.sym} 1020 -600 0 1 {name=l132 lab=VSS_FOL}
C {sg13g2_pr/cap_cmim.sym} 800 -400 0 0 {name=CC1
model=cap_cmim
w=20u
l=20u
m=5
spiceprefix=X
}
C {lab_pin.sym} 800 -430 0 1 {name=l133 lab=A2}
C {lab_pin.sym} 800 -370 0 1 {name=l134 lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 1000 -400 0 0 {name=CC2
model=cap_cmim
w=20u
l=20u
m=5
spiceprefix=X
}
C {lab_pin.sym} 1000 -430 0 1 {name=l135 lab=C2}
C {lab_pin.sym} 1000 -370 0 1 {name=l136 lab=VOUT}
T {Dummies as the primitives draw them, each shorted on its row's source} 750 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MDB
l=10u
w=1u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 1 {name=l137 lab=VSS_FOL}
C {lab_pin.sym} 780 200 0 0 {name=l138 lab=VSS_FOL}
C {lab_pin.sym} 820 230 0 1 {name=l139 lab=VSS_FOL}
C {lab_pin.sym} 820 200 0 1 {name=l140 lab=VSS_FOL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MDF
l=10u
w=1u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 170 0 1 {name=l141 lab=VSS_FOL}
C {lab_pin.sym} 980 200 0 0 {name=l142 lab=VSS_FOL}
C {lab_pin.sym} 1020 230 0 1 {name=l143 lab=VSS_FOL}
C {lab_pin.sym} 1020 200 0 1 {name=l144 lab=VSS_FOL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MDN
l=3u
w=10u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 1 {name=l145 lab=TN}
C {lab_pin.sym} 1180 200 0 0 {name=l146 lab=TN}
C {lab_pin.sym} 1220 230 0 1 {name=l147 lab=TN}
C {lab_pin.sym} 1220 200 0 1 {name=l148 lab=VSS_FOL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MDNO
l=1.2u
w=0.6u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 170 0 1 {name=l149 lab=VSS_FOL}
C {lab_pin.sym} 1380 200 0 0 {name=l150 lab=VSS_FOL}
C {lab_pin.sym} 1420 230 0 1 {name=l151 lab=VSS_FOL}
C {lab_pin.sym} 1420 200 0 1 {name=l152 lab=VSS_FOL}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 360 0 0 {name=MDPO
l=0.4u
w=0.6u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 330 0 1 {name=l153 lab=VDD_FOL}
C {lab_pin.sym} 780 360 0 0 {name=l154 lab=VDD_FOL}
C {lab_pin.sym} 820 390 0 1 {name=l155 lab=VDD_FOL}
C {lab_pin.sym} 820 360 0 1 {name=l156 lab=VDD_FOL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 360 0 0 {name=MDP
l=1.5u
w=10u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 330 0 1 {name=l157 lab=TP}
C {lab_pin.sym} 980 360 0 0 {name=l158 lab=TP}
C {lab_pin.sym} 1020 390 0 1 {name=l159 lab=TP}
C {lab_pin.sym} 1020 360 0 1 {name=l160 lab=VDD_FOL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 360 0 0 {name=MDPB
l=2u
w=4u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 330 0 1 {name=l161 lab=VDD_FOL}
C {lab_pin.sym} 1180 360 0 0 {name=l162 lab=VDD_FOL}
C {lab_pin.sym} 1220 390 0 1 {name=l163 lab=VDD_FOL}
C {lab_pin.sym} 1220 360 0 1 {name=l164 lab=VDD_FOL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 360 0 0 {name=MDL
l=10u
w=2u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 330 0 1 {name=l165 lab=VDD_FOL}
C {lab_pin.sym} 1380 360 0 0 {name=l166 lab=VDD_FOL}
C {lab_pin.sym} 1420 390 0 1 {name=l167 lab=VDD_FOL}
C {lab_pin.sym} 1420 360 0 1 {name=l168 lab=VDD_FOL}
