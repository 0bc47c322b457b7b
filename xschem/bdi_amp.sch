v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -700 -260 0 0 {name=p2 lab=INN}
C {opin.sym} -700 -220 0 0 {name=p3 lab=OUT}
C {ipin.sym} -700 -180 0 0 {name=p4 lab=IB}
C {iopin.sym} -700 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -700 -100 0 0 {name=p6 lab=VSS}
T {Folded cascode, NMOS pair in weak inversion} -700 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 300 0 0 {name=MB1
l=5u
w=1u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -480 270 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -520 300 0 0 {name=l2 lab=IB}
C {lab_pin.sym} -480 330 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -480 300 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 300 0 0 {name=MT
l=5u
w=1u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -280 270 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} -320 300 0 0 {name=l6 lab=IB}
C {lab_pin.sym} -280 330 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -280 300 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 300 0 0 {name=MB2
l=5u
w=1u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -80 270 0 1 {name=l9 lab=BP}
C {lab_pin.sym} -120 300 0 0 {name=l10 lab=IB}
C {lab_pin.sym} -80 330 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -80 300 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -300 0 0 {name=MPB
l=5u
w=1u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -80 -270 0 1 {name=l13 lab=BP}
C {lab_pin.sym} -120 -300 0 0 {name=l14 lab=BP}
C {lab_pin.sym} -80 -330 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -80 -300 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=M3
l=5u
w=1u
ng=1
m=6
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -270 0 1 {name=l17 lab=FL}
C {lab_pin.sym} 180 -300 0 0 {name=l18 lab=BP}
C {lab_pin.sym} 220 -330 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 220 -300 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=M4
l=5u
w=1u
ng=1
m=6
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -270 0 1 {name=l21 lab=FR}
C {lab_pin.sym} 580 -300 0 0 {name=l22 lab=BP}
C {lab_pin.sym} 620 -330 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 620 -300 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=M5
l=2u
w=10u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -70 0 1 {name=l25 lab=X}
C {lab_pin.sym} 180 -100 0 0 {name=l26 lab=BP}
C {lab_pin.sym} 220 -130 0 1 {name=l27 lab=FL}
C {lab_pin.sym} 220 -100 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=M6
l=2u
w=10u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -70 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 580 -100 0 0 {name=l30 lab=BP}
C {lab_pin.sym} 620 -130 0 1 {name=l31 lab=FR}
C {lab_pin.sym} 620 -100 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 100 0 0 {name=M1
l=2u
w=4u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -280 70 0 1 {name=l33 lab=FL}
C {lab_pin.sym} -320 100 0 0 {name=l34 lab=INP}
C {lab_pin.sym} -280 130 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} -280 100 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M2
l=2u
w=4u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l37 lab=FR}
C {lab_pin.sym} -20 100 0 0 {name=l38 lab=INN}
C {lab_pin.sym} 20 130 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 20 100 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=M8
l=2u
w=10u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 1 {name=l41 lab=X}
C {lab_pin.sym} 180 100 0 0 {name=l42 lab=X}
C {lab_pin.sym} 220 130 0 1 {name=l43 lab=NL}
C {lab_pin.sym} 220 100 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=M10
l=2u
w=10u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 70 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 580 100 0 0 {name=l46 lab=X}
C {lab_pin.sym} 620 130 0 1 {name=l47 lab=NR}
C {lab_pin.sym} 620 100 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=M7
l=5u
w=1u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 1 {name=l49 lab=NL}
C {lab_pin.sym} 180 300 0 0 {name=l50 lab=X}
C {lab_pin.sym} 220 330 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=M9
l=5u
w=1u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 270 0 1 {name=l53 lab=NR}
C {lab_pin.sym} 580 300 0 0 {name=l54 lab=X}
C {lab_pin.sym} 620 330 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 100 0 0 {name=CC
model=cap_cmim
w=20u
l=20u
m=4
spiceprefix=X
}
C {lab_pin.sym} 900 70 0 1 {name=l57 lab=OUT}
C {lab_pin.sym} 900 130 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 600 0 0 {name=MDUMMY1
l=5u
w=1u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -480 570 0 1 {name=p7 lab=VSS}
C {lab_pin.sym} -520 600 0 0 {name=p8 lab=VSS}
C {lab_pin.sym} -480 600 0 1 {name=p9 lab=VSS}
C {lab_pin.sym} -480 630 0 1 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -350 600 0 0 {name=MDUMMY2
l=2u
w=4u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -330 570 0 1 {name=p11 lab=TAIL}
C {lab_pin.sym} -370 600 0 0 {name=p12 lab=TAIL}
C {lab_pin.sym} -330 600 0 1 {name=p13 lab=VSS}
C {lab_pin.sym} -330 630 0 1 {name=p14 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 600 0 0 {name=MDUMMY3
l=5u
w=1u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 570 0 1 {name=p15 lab=VSS}
C {lab_pin.sym} -220 600 0 0 {name=p16 lab=VSS}
C {lab_pin.sym} -180 600 0 1 {name=p17 lab=VSS}
C {lab_pin.sym} -180 630 0 1 {name=p18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -50 600 0 0 {name=MDUMMY4
l=2u
w=10u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -30 570 0 1 {name=p19 lab=NL}
C {lab_pin.sym} -70 600 0 0 {name=p20 lab=NL}
C {lab_pin.sym} -30 600 0 1 {name=p21 lab=VSS}
C {lab_pin.sym} -30 630 0 1 {name=p22 lab=NL}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 600 0 0 {name=MDUMMY5
l=2u
w=10u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 570 0 1 {name=p23 lab=NR}
C {lab_pin.sym} 80 600 0 0 {name=p24 lab=NR}
C {lab_pin.sym} 120 600 0 1 {name=p25 lab=VSS}
C {lab_pin.sym} 120 630 0 1 {name=p26 lab=NR}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 600 0 0 {name=MDUMMY6
l=5u
w=1u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 270 630 0 1 {name=p27 lab=VDD}
C {lab_pin.sym} 230 600 0 0 {name=p28 lab=VDD}
C {lab_pin.sym} 270 600 0 1 {name=p29 lab=VDD}
C {lab_pin.sym} 270 570 0 1 {name=p30 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MDUMMY7
l=2u
w=10u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 630 0 1 {name=p31 lab=FL}
C {lab_pin.sym} 380 600 0 0 {name=p32 lab=FL}
C {lab_pin.sym} 420 600 0 1 {name=p33 lab=VDD}
C {lab_pin.sym} 420 570 0 1 {name=p34 lab=FL}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 600 0 0 {name=MDUMMY8
l=2u
w=10u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 570 630 0 1 {name=p35 lab=FR}
C {lab_pin.sym} 530 600 0 0 {name=p36 lab=FR}
C {lab_pin.sym} 570 600 0 1 {name=p37 lab=VDD}
C {lab_pin.sym} 570 570 0 1 {name=p38 lab=FR}
T {Dummies at the row ends, shorted, as the layout draws them} -520 660 0 0 0.2 0.2 {}
