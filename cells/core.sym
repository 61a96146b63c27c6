v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -50 -60 50 -60 {}
L 4 50 -60 50 60 {}
L 4 -50 60 50 60 {}
L 4 -50 -60 -50 60 {}
L 4 -70 -40 -50 -40 {}
L 4 -70 -20 -50 -20 {}
L 4 -70 0 -50 0 {}
L 4 -70 20 -50 20 {}
L 4 -70 40 -50 40 {}
L 4 50 -40 70 -40 {}
L 4 50 -20 70 -20 {}
L 4 50 0 70 0 {}
L 4 50 20 70 20 {}
L 4 50 40 70 40 {}
L 4 0 60 0 80 {}
B 5 -72.5 -42.5 -67.5 -37.5 {name=PAD dir=in}
B 5 -72.5 -22.5 -67.5 -17.5 {name=GATE dir=in}
B 5 -72.5 -2.5 -67.5 2.5 {name=SRCN dir=inout}
B 5 -72.5 17.5 -67.5 22.5 {name=SRCP dir=inout}
B 5 -72.5 37.5 -67.5 42.5 {name=X1 dir=out}
B 5 67.5 -42.5 72.5 -37.5 {name=VBN2 dir=out}
B 5 67.5 -22.5 72.5 -17.5 {name=VBT dir=out}
B 5 67.5 -2.5 72.5 2.5 {name=EN dir=in}
B 5 67.5 17.5 72.5 22.5 {name=VDD dir=inout}
B 5 67.5 37.5 72.5 42.5 {name=VSS dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSSI dir=inout}
T {PAD} -45 -46 0 0 0.2 0.2 {}
T {GATE} -45 -26 0 0 0.2 0.2 {}
T {SRCN} -45 -6 0 0 0.2 0.2 {}
T {SRCP} -45 14 0 0 0.2 0.2 {}
T {X1} -45 34 0 0 0.2 0.2 {}
T {VBN2} 45 -46 0 1 0.2 0.2 {}
T {VBT} 45 -26 0 1 0.2 0.2 {}
T {EN} 45 -6 0 1 0.2 0.2 {}
T {VDD} 45 14 0 1 0.2 0.2 {}
T {VSS} 45 34 0 1 0.2 0.2 {}
T {VSSI} 0 44 0 0 0.2 0.2 {hcenter=true}
T {@symname} -50 -80 0 0 0.25 0.25 {}
T {@name} -50 -100 0 0 0.25 0.25 {}
