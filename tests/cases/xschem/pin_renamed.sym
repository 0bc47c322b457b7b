v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=D dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=GATE dir=in}
B 5 -2.5 47.5 2.5 52.5 {name=S dir=inout}
L 4 0 -50 0 -30 {}
L 4 -60 0 -40 0 {}
L 4 0 30 0 50 {}
T {@symname} -25 -6 0 0 0.2 0.2 {}
T {@name} 45 -26 0 0 0.2 0.2 {}
