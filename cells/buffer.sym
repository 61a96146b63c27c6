v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 -40 50 40 50 {}
L 4 -40 -50 -40 50 {}
L 4 -60 -30 -40 -30 {}
L 4 40 0 60 0 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=IN dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=out}
B 5 -62.5 -12.5 -57.5 -7.5 {name=VBT dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=VDD dir=inout}
B 5 -62.5 27.5 -57.5 32.5 {name=VSS dir=inout}
T {IN} -35 -36 0 0 0.2 0.2 {}
T {OUT} 35 -6 0 1 0.2 0.2 {}
T {VBT} -35 -16 0 0 0.2 0.2 {}
T {VDD} -35 4 0 0 0.2 0.2 {}
T {VSS} -35 24 0 0 0.2 0.2 {}
T {@symname} -40 -70 0 0 0.25 0.25 {}
T {@name} -40 -90 0 0 0.25 0.25 {}
