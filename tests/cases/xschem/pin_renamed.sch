v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 -60 0 0 {name=p1 lab=D}
C {ipin.sym} -180 -20 0 0 {name=p2 lab=G}
C {iopin.sym} -160 20 0 0 {name=p3 lab=S}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=p4 lab=D}
C {lab_pin.sym} -20 0 0 0 {name=p5 lab=G}
C {lab_pin.sym} 20 30 0 1 {name=p6 lab=S}
C {lab_pin.sym} 20 0 0 1 {name=p7 lab=S}
