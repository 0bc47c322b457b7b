v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The unit size and count of C1 set the whole capacitor} -160 -120 0 0 0.2 0.2 {}
C {iopin.sym} -140 -60 0 0 {name=p1 lab=TOP}
C {iopin.sym} -140 -20 0 0 {name=p2 lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=15.89u
l=15.89u
m=16
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 1 {name=p3 lab=TOP}
C {lab_pin.sym} 0 30 0 1 {name=p4 lab=BOT}
