v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 40 0 60 0 {}
L 4 40 20 60 20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=EN dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=VBN1 dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=VBN2 dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=VBT dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=VDD dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=VSS dir=inout}
T {EN} -35 -26 0 0 0.2 0.2 {}
T {VBN1} -35 -6 0 0 0.2 0.2 {}
T {VBN2} -35 14 0 0 0.2 0.2 {}
T {VBT} 35 -26 0 1 0.2 0.2 {}
T {VDD} 35 -6 0 1 0.2 0.2 {}
T {VSS} 35 14 0 1 0.2 0.2 {}
T {@symname} -40 -60 0 0 0.25 0.25 {}
T {@name} -40 -80 0 0 0.25 0.25 {}
