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
L 4 60 40 80 40 {}
L 4 -80 0 -60 0 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 77.5 37.5 82.5 42.5 {name=EN dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=VBN1 dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=VBN2 dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=VBT dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {EN} 55 34 0 1 0.15 0.15 {}
T {VBN1} -55 -6 0 0 0.15 0.15 {}
T {VBN2} 55 -46 0 1 0.15 0.15 {}
T {VBT} 55 -6 0 1 0.15 0.15 {}
T {VDD} 0 -56 0 0 0.15 0.15 {hcenter=true}
T {VSS} 0 44 0 0 0.15 0.15 {hcenter=true}
T {@symname} 0 24 0 0 0.2 0.2 {hcenter=true}
T {@name} -60 -100 0 0 0.2 0.2 {}
