v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -260 100 -260 {}
L 4 100 -260 100 260 {}
L 4 100 260 -100 260 {}
L 4 -100 260 -100 -260 {}
L 4 -120 -220 -100 -220 {}
L 4 -120 -180 -100 -180 {}
L 4 -120 -140 -100 -140 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 100 -100 100 {}
L 4 -120 140 -100 140 {}
L 4 -120 180 -100 180 {}
L 4 -120 220 -100 220 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 -20 -280 -20 -260 {}
L 4 20 -280 20 -260 {}
L 4 0 260 0 280 {}
B 5 -122.5 -222.5 -117.5 -217.5 {name=IIN dir=inout}
B 5 -122.5 -182.5 -117.5 -177.5 {name=VDET dir=in}
B 5 -122.5 -142.5 -117.5 -137.5 {name=VLOW dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VMID dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=VDUMP dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=IB_BDI dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=IB_CMP dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=IB_DIS dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=IB_FOL dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=CLK_EXP dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=BEGIN_EXP dir=in}
B 5 -122.5 177.5 -117.5 182.5 {name=BEGIN_MANT dir=in}
B 5 -122.5 217.5 -117.5 222.5 {name=RESET dir=in}
B 5 117.5 17.5 122.5 22.5 {name=INT dir=out}
B 5 117.5 57.5 122.5 62.5 {name=DIS dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=VMON dir=out}
B 5 -22.5 -282.5 -17.5 -277.5 {name=VDD dir=inout}
B 5 -2.5 277.5 2.5 282.5 {name=VSS dir=inout}
B 5 17.5 -282.5 22.5 -277.5 {name=VDD_FOL dir=inout}
T {@symname} -40 -6 0 0 0.2 0.2 {}
T {@name} 105 -280 0 0 0.2 0.2 {}
T {IIN} -95 -224 0 0 0.15 0.15 {}
T {VDET} -95 -184 0 0 0.15 0.15 {}
T {VLOW} -95 -144 0 0 0.15 0.15 {}
T {VMID} -95 -104 0 0 0.15 0.15 {}
T {IB_BDI} -95 -64 0 0 0.15 0.15 {}
T {IB_CMP} -95 -24 0 0 0.15 0.15 {}
T {IB_DIS} -95 16 0 0 0.15 0.15 {}
T {IB_FOL} -95 56 0 0 0.15 0.15 {}
T {CLK_EXP} -95 96 0 0 0.15 0.15 {}
T {BEGIN_EXP} -95 136 0 0 0.15 0.15 {}
T {BEGIN_MANT} -95 176 0 0 0.15 0.15 {}
T {RESET} -95 216 0 0 0.15 0.15 {}
T {VMON} 95 -64 0 1 0.15 0.15 {}
T {VDUMP} 95 -24 0 1 0.15 0.15 {}
T {INT} 95 16 0 1 0.15 0.15 {}
T {DIS} 95 56 0 1 0.15 0.15 {}
T {VDD} -15 -256 0 0 0.15 0.15 {}
T {VDD_FOL} 25 -256 0 0 0.15 0.15 {}
T {VSS} 5 244 0 0 0.15 0.15 {}
