v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 80 0 100 0 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VINT dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VMID dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=INT dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=CLK_EXP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=BEGIN_EXP dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=RESET dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {@symname} -35 -6 0 0 0.2 0.2 {}
T {@name} 85 -140 0 0 0.2 0.2 {}
T {VINT} -75 -84 0 0 0.15 0.15 {}
T {VMID} -75 -44 0 0 0.15 0.15 {}
T {INT} 75 -4 0 1 0.15 0.15 {}
T {CLK_EXP} -75 -4 0 0 0.15 0.15 {}
T {BEGIN_EXP} -75 36 0 0 0.15 0.15 {}
T {RESET} -75 76 0 0 0.15 0.15 {}
T {VDD} 5 -116 0 0 0.15 0.15 {}
T {VSS} 5 104 0 0 0.15 0.15 {}
