v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {good.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 0 -50 0 1 {name=p1 lab=D}
C {lab_pin.sym} -60 0 0 0 {name=p2 lab=G}
C {lab_pin.sym} 0 50 0 1 {name=p3 lab=0}
C {vsource.sym} -200 30 0 0 {name=Vg value=1 savecurrent=false}
C {lab_pin.sym} -200 0 0 0 {name=p4 lab=G}
C {gnd.sym} -200 60 0 0 {name=l1 lab=0}
C {vsource.sym} 100 30 0 0 {name=Vd value=1 savecurrent=false}
C {lab_pin.sym} 100 0 0 1 {name=p5 lab=D}
C {gnd.sym} 100 60 0 0 {name=l2 lab=0}
C {code_shown.sym} -200 120 0 0 {name=sweep only_toplevel=true
value=".op"}
