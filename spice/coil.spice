* lumped coil, q of 8 at 6.85 ghz
.subckt coil A B l=1n
L1 A M {l}
R1 M B {2*3.14159265*6.85e9*l/8}
C1 A 0 {5f*l/1n}
C2 B 0 {5f*l/1n}
.ends coil
