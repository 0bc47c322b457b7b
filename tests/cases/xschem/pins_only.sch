v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 -60 0 0 {name=p1 lab=D}
C {ipin.sym} -180 -20 0 0 {name=p2 lab=G}
C {iopin.sym} -160 20 0 0 {name=p3 lab=S}
