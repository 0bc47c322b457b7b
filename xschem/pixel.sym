v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -240 100 -240 {}
L 4 100 -240 100 240 {}
L 4 100 240 -100 240 {}
L 4 -100 240 -100 -240 {}
L 4 -120 -200 -100 -200 {}
L 4 -120 -160 -100 -160 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 -120 120 -100 120 {}
L 4 -120 160 -100 160 {}
L 4 -120 200 -100 200 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 0 -260 0 -240 {}
L 4 0 240 0 260 {}
B 5 -122.5 -202.5 -117.5 -197.5 {name=IIN dir=inout}
B 5 -122.5 -162.5 -117.5 -157.5 {name=VDET dir=in}
B 5 -122.5 -122.5 -117.5 -117.5 {name=VLOW dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VMID dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=VDUMP dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=IB_BDI dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=IB_CMP dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=IB_DIS dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=CLK_EXP dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=BEGIN_EXP dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=BEGIN_MANT dir=in}
B 5 -122.5 197.5 -117.5 202.5 {name=RESET dir=in}
B 5 117.5 17.5 122.5 22.5 {name=INT dir=out}
B 5 117.5 57.5 122.5 62.5 {name=DIS dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=VINT dir=inout}
B 5 -2.5 -262.5 2.5 -257.5 {name=VDD dir=inout}
B 5 -2.5 257.5 2.5 262.5 {name=VSS dir=inout}
T {@symname} -40 -6 0 0 0.2 0.2 {}
T {@name} 105 -260 0 0 0.2 0.2 {}
T {IIN} -95 -204 0 0 0.15 0.15 {}
T {VDET} -95 -164 0 0 0.15 0.15 {}
T {VLOW} -95 -124 0 0 0.15 0.15 {}
T {VMID} -95 -84 0 0 0.15 0.15 {}
T {IB_BDI} -95 -44 0 0 0.15 0.15 {}
T {IB_CMP} -95 -4 0 0 0.15 0.15 {}
T {IB_DIS} -95 36 0 0 0.15 0.15 {}
T {CLK_EXP} -95 76 0 0 0.15 0.15 {}
T {BEGIN_EXP} -95 116 0 0 0.15 0.15 {}
T {BEGIN_MANT} -95 156 0 0 0.15 0.15 {}
T {RESET} -95 196 0 0 0.15 0.15 {}
T {VINT} 95 -64 0 1 0.15 0.15 {}
T {VDUMP} 95 -24 0 1 0.15 0.15 {}
T {INT} 95 16 0 1 0.15 0.15 {}
T {DIS} 95 56 0 1 0.15 0.15 {}
T {VDD} 5 -236 0 0 0.15 0.15 {}
T {VSS} 5 224 0 0 0.15 0.15 {}
