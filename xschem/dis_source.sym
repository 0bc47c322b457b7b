v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 60 0 80 0 {}
L 4 -80 20 -60 20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IB dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=DIS dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} -35 -6 0 0 0.2 0.2 {}
T {@name} 65 -45 0 0 0.2 0.2 {}
T {IB} -55 -26 0 0 0.15 0.15 {}
T {OUT} 55 -6 0 1 0.15 0.15 {}
T {DIS} -55 14 0 0 0.15 0.15 {}
T {VDD} 5 -46 0 0 0.15 0.15 {}
T {VSS} 5 34 0 0 0.15 0.15 {}
