v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 30 320 50 {lab=D}
N 320 50 320 70 {lab=D}
N 320 50 520 50 {lab=D}
N 520 30 520 50 {lab=D}
N 320 130 320 170 {lab=C}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=IB}
C {iopin.sym} -180 -60 0 0 {name=p2 lab=OUT}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=DIS}
C {iopin.sym} -180 20 0 0 {name=p4 lab=VDD}
C {iopin.sym} -180 60 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=M1
l=10u
w=1u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M2
l=10u
w=1u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=M3
l=2u
w=10u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=M5
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 200 0 0 {name=M6
l=5u
w=10u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 170 0 1 {name=p6 lab=IB}
C {lab_pin.sym} 80 200 0 0 {name=p7 lab=IB}
C {lab_pin.sym} 120 200 0 1 {name=p8 lab=VSS}
C {lab_pin.sym} 120 230 0 1 {name=p9 lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=p10 lab=IB}
C {lab_pin.sym} 320 200 0 1 {name=p11 lab=VSS}
C {lab_pin.sym} 320 230 0 1 {name=p12 lab=VSS}
C {lab_pin.sym} 320 170 0 1 {name=p13 lab=C}
C {lab_pin.sym} 280 100 0 0 {name=p14 lab=IB}
C {lab_pin.sym} 320 100 0 1 {name=p15 lab=VSS}
C {lab_pin.sym} 320 70 0 1 {name=p16 lab=D}
C {lab_pin.sym} 320 -30 0 1 {name=p17 lab=OUT}
C {lab_pin.sym} 280 0 0 0 {name=p18 lab=DIS}
C {lab_pin.sym} 320 0 0 1 {name=p19 lab=VSS}
C {lab_pin.sym} 520 -30 0 1 {name=p20 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=p21 lab=DIS}
C {lab_pin.sym} 520 0 0 1 {name=p22 lab=VDD}
C {lab_pin.sym} -80 170 0 1 {name=p23 lab=VSS}
C {lab_pin.sym} -120 200 0 0 {name=p24 lab=IB}
C {lab_pin.sym} -80 200 0 1 {name=p25 lab=VSS}
C {lab_pin.sym} -80 230 0 1 {name=p26 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 200 0 0 {name=MDUMMY1
l=10u
w=1u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -280 170 0 1 {name=p40 lab=VSS}
C {lab_pin.sym} -320 200 0 0 {name=p41 lab=VSS}
C {lab_pin.sym} -280 200 0 1 {name=p42 lab=VSS}
C {lab_pin.sym} -280 230 0 1 {name=p43 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 100 0 0 {name=MDUMMY2
l=2u
w=10u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -280 70 0 1 {name=p44 lab=C}
C {lab_pin.sym} -320 100 0 0 {name=p45 lab=C}
C {lab_pin.sym} -280 100 0 1 {name=p46 lab=VSS}
C {lab_pin.sym} -280 130 0 1 {name=p47 lab=C}
T {Dummies at the row ends, shorted, as the layout draws them} -320 260 0 0 0.2 0.2 {}
