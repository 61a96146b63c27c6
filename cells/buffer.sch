v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {0.8 pf coupling} 240 330 0 0 0.2 0.2 {}
T {40 kohm from vdd, 80 ns} 535 170 0 0 0.2 0.2 {}
T {gm for the output match,
6.75 um fingers} 820 340 0 0 0.2 0.2 {}
T {unit of 19, vdsat under
0.3 v at fast_hot} 755 640 0 0 0.2 0.2 {}
T {13 ohm, sets s22
with the follower} 1000 520 0 0 0.2 0.2 {}
T {23 pf in three mims, as
one may be 75 um a side} 1220 520 0 0 0.2 0.2 {}
T {follower source
to cout} 915 575 0 0 0.2 0.2 {}
N 80 80 520 80 {lab=VDD}
N 520 80 720 80 {lab=VDD}
N 80 720 720 720 {lab=VSS}
N 720 720 900 720 {lab=VSS}
N 80 360 330 360 {lab=IN}
N 390 360 520 360 {lab=gate}
N 520 360 600 360 {lab=gate}
N 600 360 680 360 {lab=gate}
N 600 360 600 390 {lab=gate}
N 600 450 600 480 {lab=VSS}
N 520 270 520 360 {lab=gate}
N 520 80 520 210 {lab=VDD}
N 720 80 720 330 {lab=VDD}
N 720 390 720 480 {lab=source}
N 720 480 720 570 {lab=source}
N 720 480 900 480 {lab=source}
N 900 480 1010 480 {lab=source}
N 1070 480 1150 480 {lab=series}
N 1210 480 1360 480 {lab=OUT}
N 900 480 900 510 {lab=source}
N 900 570 900 720 {lab=VSS}
N 80 600 680 600 {lab=VBT}
N 720 630 720 660 {lab=VSS}
N 720 660 720 720 {lab=VSS}
N 720 600 740 600 {lab=VSS}
N 740 600 740 660 {lab=VSS}
N 720 660 740 660 {lab=VSS}
N 720 360 740 360 {lab=VSS}
N 740 360 740 600 {lab=VSS}
C {ipin.sym} 80 360 0 0 {name=p1 lab=IN}
C {opin.sym} 1360 480 0 0 {name=p2 lab=OUT}
C {ipin.sym} 80 600 0 0 {name=p3 lab=VBT}
C {iopin.sym} 80 80 0 1 {name=p4 lab=VDD}
C {iopin.sym} 80 720 0 1 {name=p5 lab=VSS}
C {lab_wire.sym} 620 360 0 0 {name=p6 sig_type=std_logic lab=gate}
C {lab_wire.sym} 820 480 0 0 {name=p7 sig_type=std_logic lab=source}
C {lab_wire.sym} 1110 480 0 0 {name=p8 sig_type=std_logic lab=series}
C {sg13g2_pr/cap_cmim.sym} 360 360 3 0 {name=CCG
model=cap_cmim
w=23.2e-6
l=23.2e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 520 240 2 1 {name=RG
w=0.5u
l=77.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=40k
}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 700 360 0 0 {name=MF[1:4]
l=0.13u
w=27u
ng=4
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MT[1:19]
l=0.26u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1040 480 3 0 {name=RS
w=15.6u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=12.8
}
C {sg13g2_pr/cap_cmim.sym} 1180 480 3 0 {name=COUT
model=cap_cmim
w=72.2e-6
l=72.2e-6
m=3
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 900 540 0 0 {name=CW1
model=cparasitic
C=40f
spiceprefix=X
}
C {lab_pin.sym} 600 480 0 0 {name=p9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 420 0 0 {name=CW2
model=cparasitic
C=40f
spiceprefix=X
}
