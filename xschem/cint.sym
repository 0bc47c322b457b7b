v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -50 0 -10 {}
L 4 0 10 0 50 {}
L 4 -20 -10 20 -10 {}
L 4 -20 10 20 10 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=TOP dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=BOT dir=inout}
T {@symname} 25 -6 0 0 0.2 0.2 {}
T {@name} 25 -26 0 0 0.2 0.2 {}
T {TOP} 5 -46 0 0 0.15 0.15 {}
T {BOT} 5 34 0 0 0.15 0.15 {}
