v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -50 -50 50 -50 {}
L 4 50 -50 50 50 {}
L 4 -50 50 50 50 {}
L 4 -50 -50 -50 50 {}
L 4 -70 -30 -50 -30 {}
L 4 -70 -10 -50 -10 {}
L 4 -70 10 -50 10 {}
L 4 -70 30 -50 30 {}
L 4 50 -30 70 -30 {}
L 4 50 -10 70 -10 {}
L 4 50 10 70 10 {}
L 4 50 30 70 30 {}
B 5 -72.5 -32.5 -67.5 -27.5 {name=PAD dir=inout}
B 5 -72.5 -12.5 -67.5 -7.5 {name=GATE dir=inout}
B 5 -72.5 7.5 -67.5 12.5 {name=SRCN dir=inout}
B 5 -72.5 27.5 -67.5 32.5 {name=SRCP dir=inout}
B 5 67.5 -32.5 72.5 -27.5 {name=X1 dir=inout}
B 5 67.5 -12.5 72.5 -7.5 {name=VBN1 dir=inout}
B 5 67.5 7.5 72.5 12.5 {name=VDD dir=inout}
B 5 67.5 27.5 72.5 32.5 {name=VSS dir=inout}
T {PAD} -45 -36 0 0 0.2 0.2 {}
T {GATE} -45 -16 0 0 0.2 0.2 {}
T {SRCN} -45 4 0 0 0.2 0.2 {}
T {SRCP} -45 24 0 0 0.2 0.2 {}
T {X1} 45 -36 0 1 0.2 0.2 {}
T {VBN1} 45 -16 0 1 0.2 0.2 {}
T {VDD} 45 4 0 1 0.2 0.2 {}
T {VSS} 45 24 0 1 0.2 0.2 {}
T {@symname} -50 -70 0 0 0.25 0.25 {}
T {@name} -50 -90 0 0 0.25 0.25 {}
