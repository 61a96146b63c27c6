v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -20 60 -20 80 {}
L 4 -20 -80 -20 -60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 20 -80 20 -60 {}
L 4 20 60 20 80 {}
L 4 -50 60 -50 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PAD dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=GATE dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=SRCN dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=SRCP dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=X1 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=VBN1 dir=in}
B 5 17.5 -82.5 22.5 -77.5 {name=VDD dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VSS dir=inout}
B 5 -52.5 77.5 -47.5 82.5 {name=VSSI dir=inout}
T {PAD} -55 -26 0 0 0.15 0.15 {}
T {GATE} -55 14 0 0 0.15 0.15 {}
T {SRCN} -20 44 0 0 0.15 0.15 {hcenter=true}
T {SRCP} -20 -56 0 0 0.15 0.15 {hcenter=true}
T {X1} 55 -26 0 1 0.15 0.15 {}
T {VBN1} 55 14 0 1 0.15 0.15 {}
T {VDD} 20 -56 0 0 0.15 0.15 {hcenter=true}
T {VSS} 20 44 0 0 0.15 0.15 {hcenter=true}
T {VSSI} -50 44 0 0 0.15 0.15 {hcenter=true}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} -60 -100 0 0 0.2 0.2 {}
