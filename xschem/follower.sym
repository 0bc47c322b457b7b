v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VINP dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=VINN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=VOUT dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=IB dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD_FOL dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS_FOL dir=inout}
T {@symname} -30 -6 0 0 0.2 0.2 {}
T {@name} 65 -100 0 0 0.2 0.2 {}
T {VINP} -55 -44 0 0 0.15 0.15 {}
T {VINN} -55 -4 0 0 0.15 0.15 {}
T {IB} -55 36 0 0 0.15 0.15 {}
T {VOUT} 55 -4 0 1 0.15 0.15 {}
T {VDD_FOL} 5 -76 0 0 0.15 0.15 {}
T {VSS_FOL} 5 64 0 0 0.15 0.15 {}
