v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {m1p returns to vdd through the source coil at srcp} 110 70 0 0 0.2 0.2 {}
T {23 ff, with pad and coil
capacitance it sets the
shunt resonance} 175 870 0 0 0.2 0.2 {}
T {3 pf, well above the
gate capacitance} 640 110 0 0 0.2 0.2 {}
T {3 pf, well above the
gate capacitance} 650 640 0 0 0.2 0.2 {}
T {30 kohm, m1p a
diode at dc} 775 345 0 0 0.2 0.2 {}
T {30 kohm, 90 ns with
the coupling cap} 775 735 0 0 0.2 0.2 {}
T {gm near the nmos, low
vsg for m1n headroom,
5 um fingers, as the rf card
adds 0.48 um of width a finger} 1000 185 0 0 0.2 0.2 {}
T {unit of 8, replica matching,
4 um fingers, as the rf card
adds 0.48 um of width a finger} 1000 590 0 0 0.2 0.2 {}
N 80 960 160 960 {lab=VSS}
N 160 960 940 960 {lab=VSS}
N 80 760 160 760 {lab=PAD}
N 160 760 160 790 {lab=PAD}
N 160 850 160 900 {lab=VSSI}
N 80 400 520 400 {lab=GATE}
N 520 200 520 400 {lab=GATE}
N 520 400 520 600 {lab=GATE}
N 520 200 570 200 {lab=GATE}
N 520 600 570 600 {lab=GATE}
N 630 200 760 200 {lab=GP}
N 760 200 880 200 {lab=GP}
N 760 200 760 270 {lab=GP}
N 760 330 760 400 {lab=X1}
N 760 400 920 400 {lab=X1}
N 630 600 760 600 {lab=GN}
N 760 600 880 600 {lab=GN}
N 760 600 760 660 {lab=GN}
N 760 720 760 840 {lab=VBN1}
N 920 230 920 400 {lab=X1}
N 920 400 920 570 {lab=X1}
N 920 400 1360 400 {lab=X1}
N 920 80 920 130 {lab=SRCP}
N 920 130 920 170 {lab=SRCP}
N 920 130 940 130 {lab=SRCP}
N 940 130 940 200 {lab=SRCP}
N 920 200 940 200 {lab=SRCP}
N 920 630 920 840 {lab=SRCN}
N 920 600 940 600 {lab=VSS}
N 940 600 940 960 {lab=VSS}
C {ipin.sym} 80 760 0 0 {name=p1 lab=PAD}
C {ipin.sym} 80 400 0 0 {name=p2 lab=GATE}
C {iopin.sym} 920 840 1 0 {name=p3 lab=SRCN}
C {iopin.sym} 920 80 3 0 {name=p4 lab=SRCP}
C {opin.sym} 1360 400 0 0 {name=p5 lab=X1}
C {ipin.sym} 760 840 3 0 {name=p6 lab=VBN1}
C {iopin.sym} 80 80 0 1 {name=p7 lab=VDD}
C {iopin.sym} 80 960 0 1 {name=p8 lab=VSS}
C {iopin.sym} 160 900 1 0 {name=p11 lab=VSSI}
C {lab_wire.sym} 700 200 0 0 {name=p9 sig_type=std_logic lab=GP}
C {lab_wire.sym} 700 600 0 0 {name=p10 sig_type=std_logic lab=GN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 900 600 0 0 {name=M1N[1:8]
l=0.13u
w=16u
ng=4
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 900 200 0 0 {name=M1P[1:4]
l=0.13u
w=50u
ng=10
m=1
rfmode=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 600 600 3 0 {name=CCN
model=cap_cmim
w=44.7e-6
l=44.7e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 600 200 3 0 {name=CCP
model=cap_cmim
w=44.7e-6
l=44.7e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 760 690 0 0 {name=RGN
w=0.5u
l=58.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=30k
}
C {sg13g2_pr/rppd.sym} 760 300 0 0 {name=RGP
w=0.5u
l=58.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=30k
}
C {sg13g2_pr/cap_cmim.sym} 160 820 0 0 {name=CP
model=cap_cmim
w=3.9e-6
l=3.9e-6
m=1
spiceprefix=X
}
