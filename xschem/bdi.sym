v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -100 70 -100 {}
L 4 70 -100 70 100 {}
L 4 70 100 -70 100 {}
L 4 -70 100 -70 -100 {}
L 4 -90 -60 -70 -60 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 20 -70 20 {}
L 4 -90 60 -70 60 {}
L 4 70 -20 90 -20 {}
L 4 70 20 90 20 {}
L 4 70 -60 90 -60 {}
L 4 70 60 90 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=IIN dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=VDET dir=in}
B 5 87.5 -62.5 92.5 -57.5 {name=AMP_OUT dir=out}
B 5 87.5 57.5 92.5 62.5 {name=CG_GATE dir=in}
B 5 87.5 -22.5 92.5 -17.5 {name=VINT dir=inout}
B 5 87.5 17.5 92.5 22.5 {name=VDUMP dir=inout}
B 5 -92.5 17.5 -87.5 22.5 {name=INT dir=in}
B 5 -92.5 57.5 -87.5 62.5 {name=IB dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@symname} -30 -6 0 0 0.2 0.2 {}
T {@name} 75 -120 0 0 0.2 0.2 {}
T {IIN} -65 -64 0 0 0.15 0.15 {}
T {VDET} -65 -24 0 0 0.15 0.15 {}
T {INT} -65 16 0 0 0.15 0.15 {}
T {IB} -65 56 0 0 0.15 0.15 {}
T {VINT} 65 -24 0 1 0.15 0.15 {}
T {VDUMP} 65 16 0 1 0.15 0.15 {}
T {AMP_OUT} 65 -64 0 1 0.15 0.15 {}
T {CG_GATE} 65 56 0 1 0.15 0.15 {}
T {VDD} 5 -96 0 0 0.15 0.15 {}
T {VSS} 5 84 0 0 0.15 0.15 {}
