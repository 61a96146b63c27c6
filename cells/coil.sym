v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist coil l=@l"
template="name=XL1 l=1n"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
A 4 0 -15 5 90 180 {}
A 4 0 -5 5 90 180 {}
A 4 0 5 5 90 180 {}
A 4 0 15 5 90 180 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=A dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=B dir=inout}
T {@name} 15 -28.75 0 0 0.2 0.2 {}
T {coil} 15 -11.25 0 0 0.2 0.2 {}
T {l=@l} 15 6.25 0 0 0.2 0.2 {layer=13}
