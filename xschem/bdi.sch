v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -300 0 0 {name=p1 lab=IIN}
C {ipin.sym} -700 -260 0 0 {name=p2 lab=VDET}
C {opin.sym} -700 -220 0 0 {name=p13 lab=AMP_OUT}
C {ipin.sym} -700 -180 0 0 {name=p14 lab=CG_GATE}
C {iopin.sym} -700 -140 0 0 {name=p3 lab=VINT}
C {iopin.sym} -700 -100 0 0 {name=p4 lab=VDUMP}
C {ipin.sym} -700 -60 0 0 {name=p5 lab=INT}
C {ipin.sym} -700 -20 0 0 {name=p6 lab=IB}
C {iopin.sym} -700 20 0 0 {name=p7 lab=VDD}
C {iopin.sym} -700 60 0 0 {name=p8 lab=VSS}
T {Buffered direct-injection input} -700 -420 0 0 0.3 0.3 {}
T {AMP_OUT and CG_GATE are joined in the parent, so that a bench can break the loop there} -700 -380 0 0 0.2 0.2 {}
C {bdi_amp.sym} -300 0 0 0 {name=XAMP}
C {lab_pin.sym} -380 -40 0 0 {name=l1 lab=VDET}
C {lab_pin.sym} -380 0 0 0 {name=l2 lab=IIN}
C {lab_pin.sym} -380 40 0 0 {name=l3 lab=IB}
C {lab_pin.sym} -220 0 0 1 {name=l4 lab=AMP_OUT}
C {lab_pin.sym} -300 -100 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -300 100 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MCG
l=1u
w=8u
ng=1
m=8
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=D}
C {lab_pin.sym} -20 -200 0 0 {name=l8 lab=CG_GATE}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=IIN}
C {lab_pin.sym} 20 -200 0 1 {name=l10 lab=IIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MI1
l=0.4u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -170 0 1 {name=l11 lab=INTB}
C {lab_pin.sym} 580 -200 0 0 {name=l12 lab=INT}
C {lab_pin.sym} 620 -230 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 620 -200 0 1 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MI2
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 70 0 1 {name=l15 lab=INTB}
C {lab_pin.sym} 580 100 0 0 {name=l16 lab=INT}
C {lab_pin.sym} 620 130 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MS1
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l19 lab=D}
C {lab_pin.sym} -20 100 0 0 {name=l20 lab=INT}
C {lab_pin.sym} 20 130 0 1 {name=l21 lab=VINT}
C {lab_pin.sym} 20 100 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MS2
l=0.4u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=D}
C {lab_pin.sym} -20 300 0 0 {name=l24 lab=INTB}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=VINT}
C {lab_pin.sym} 20 300 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MS3
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 70 0 1 {name=l27 lab=D}
C {lab_pin.sym} 280 100 0 0 {name=l28 lab=INTB}
C {lab_pin.sym} 320 130 0 1 {name=l29 lab=VDUMP}
C {lab_pin.sym} 320 100 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=MS4
l=0.4u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 330 0 1 {name=l31 lab=D}
C {lab_pin.sym} 280 300 0 0 {name=l32 lab=INT}
C {lab_pin.sym} 320 270 0 1 {name=l33 lab=VDUMP}
C {lab_pin.sym} 320 300 0 1 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 500 0 0 {name=MDUMMY
l=1u
w=8u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -480 530 0 1 {name=p9 lab=IIN}
C {lab_pin.sym} -520 500 0 0 {name=p10 lab=IIN}
C {lab_pin.sym} -480 500 0 1 {name=p11 lab=IIN}
C {lab_pin.sym} -480 470 0 1 {name=p12 lab=IIN}
T {Dummies of the common-gate device, shorted to its source, as the layout draws them} -520 560 0 0 0.2 0.2 {}
