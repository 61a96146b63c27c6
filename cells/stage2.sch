v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {5.5 pf dc block, short
across the band} 340 770 0 0 0.2 0.2 {}
T {sets the first stage gain} 360 875 0 0 0.2 0.2 {}
T {lifts the load
toward 10.6 ghz} 340 970 0 0 0.2 0.2 {}
T {1.6 pf coupling} 440 735 0 0 0.2 0.2 {}
T {40 kohm, 80 ns with
the coupling cap} 695 845 0 0 0.2 0.2 {}
T {unit of 4, low vdsat
for the stack, five
4.9 um fingers} 1235 800 0 0 0.2 0.2 {}
T {resonates near the
upper band edge} 620 540 0 0 0.2 0.2 {}
T {with lint and m2b cgs} 890 440 0 0 0.2 0.2 {}
T {40 kohm from vdd} 935 250 0 0 0.2 0.2 {}
T {cint to m2b} 1055 530 0 0 0.2 0.2 {}
T {low vgs leaves
m2a headroom, three
9.7 um fingers} 1300 370 0 0 0.2 0.2 {}
T {rf choke, dc
path to m2b} 1100 550 0 0 0.2 0.2 {}
T {1.5 pf, m2b source
at ac ground} 1495 600 0 0 0.2 0.2 {}
T {m2a drain to
choke and lint} 1375 745 0 0 0.2 0.2 {}
T {peaks m2a's gate toward
10.6 ghz, cuts its noise} 860 755 0 0 0.2 0.2 {}
T {low drop, sized at fast_hot} 1340 255 0 0 0.2 0.2 {}
T {shunt peaking} 1300 155 0 0 0.2 0.2 {}
T {output node to buffer} 1715 445 0 0 0.2 0.2 {}
N 80 80 920 80 {lab=VDD}
N 920 80 1200 80 {lab=VDD}
N 80 1080 160 1080 {lab=VSS}
N 160 1080 240 1080 {lab=VSS}
N 240 1080 1040 1080 {lab=VSS}
N 1040 1080 1200 1080 {lab=VSS}
N 1200 1080 1360 1080 {lab=VSS}
N 1360 1080 1480 1080 {lab=VSS}
N 1480 1080 1580 1080 {lab=VSS}
N 1580 1080 1700 1080 {lab=VSS}
N 80 720 160 720 {lab=IN}
N 160 720 240 720 {lab=IN}
N 160 720 160 750 {lab=IN}
N 160 810 160 1080 {lab=VSS}
N 240 720 530 720 {lab=IN}
N 240 720 240 760 {lab=IN}
N 240 820 240 850 {lab=load_top}
N 240 910 240 950 {lab=load_coil}
N 240 1010 240 1080 {lab=VSS}
N 590 720 680 720 {lab=gate_a}
N 680 720 910 720 {lab=gate_a}
N 970 720 1160 720 {lab=gate_m}
N 680 720 680 770 {lab=gate_a}
N 680 830 680 960 {lab=VBN2}
N 1200 750 1200 780 {lab=VSS}
N 1200 780 1200 1080 {lab=VSS}
N 1200 720 1220 720 {lab=VSS}
N 1220 720 1220 780 {lab=VSS}
N 1200 780 1220 780 {lab=VSS}
N 1200 590 1200 620 {lab=drain_a}
N 1200 620 1200 660 {lab=drain_a}
N 1200 660 1200 690 {lab=drain_a}
N 1200 620 1360 620 {lab=drain_a}
N 1360 620 1360 670 {lab=drain_a}
N 1360 730 1360 1080 {lab=VSS}
N 760 660 1200 660 {lab=drain_a}
N 760 620 760 660 {lab=drain_a}
N 760 420 760 560 {lab=interstage}
N 760 420 810 420 {lab=interstage}
N 870 420 920 420 {lab=gate_b}
N 920 420 1040 420 {lab=gate_b}
N 1040 420 1160 420 {lab=gate_b}
N 920 360 920 420 {lab=gate_b}
N 920 80 920 300 {lab=VDD}
N 1040 420 1040 450 {lab=gate_b}
N 1040 510 1040 1080 {lab=VSS}
N 1200 450 1200 500 {lab=source_b}
N 1200 500 1200 530 {lab=source_b}
N 1200 500 1480 500 {lab=source_b}
N 1480 500 1480 530 {lab=source_b}
N 1480 590 1480 1080 {lab=VSS}
N 1200 420 1220 420 {lab=VSS}
N 1220 420 1220 480 {lab=VSS}
N 1220 480 1580 480 {lab=VSS}
N 1580 480 1580 1080 {lab=VSS}
N 1200 80 1200 130 {lab=VDD}
N 1200 190 1200 230 {lab=peak}
N 1200 290 1200 340 {lab=OUT}
N 1200 340 1200 390 {lab=OUT}
N 1200 340 1700 340 {lab=OUT}
N 1700 340 1840 340 {lab=OUT}
N 1700 340 1700 370 {lab=OUT}
N 1700 430 1700 1080 {lab=VSS}
C {ipin.sym} 80 720 0 0 {name=p1 lab=IN}
C {opin.sym} 1840 340 0 0 {name=p2 lab=OUT}
C {ipin.sym} 680 960 3 0 {name=p3 lab=VBN2}
C {iopin.sym} 80 80 0 1 {name=p4 lab=VDD}
C {iopin.sym} 80 1080 0 1 {name=p5 lab=VSS}
C {lab_wire.sym} 240 835 0 0 {name=p6 sig_type=std_logic lab=load_top}
C {lab_wire.sym} 240 935 0 0 {name=p7 sig_type=std_logic lab=load_coil}
C {lab_wire.sym} 640 720 0 0 {name=p8 sig_type=std_logic lab=gate_a}
C {lab_wire.sym} 1100 660 0 0 {name=p9 sig_type=std_logic lab=drain_a}
C {lab_wire.sym} 1100 720 0 0 {name=p14 sig_type=std_logic lab=gate_m}
C {lab_wire.sym} 1320 500 0 0 {name=p10 sig_type=std_logic lab=source_b}
C {lab_wire.sym} 760 480 0 0 {name=p11 sig_type=std_logic lab=interstage}
C {lab_wire.sym} 1000 420 0 0 {name=p12 sig_type=std_logic lab=gate_b}
C {lab_wire.sym} 1200 215 0 0 {name=p13 sig_type=std_logic lab=peak}
C {sg13g2_pr/cap_cmim.sym} 240 790 0 0 {name=CL
model=cap_cmim
w=60.6e-6
l=60.6e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 240 880 0 0 {name=RL
w=2u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=100
}
C {coil.sym} 240 980 0 0 {name=XLX l=4.76n}
C {sg13g2_pr/cap_cmim.sym} 560 720 3 0 {name=CCA
model=cap_cmim
w=32.3e-6
l=32.3e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 680 800 0 0 {name=RGA
w=0.5u
l=77.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=40k
}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1180 720 0 0 {name=M2A[1:4]
l=0.13u
w=24.6u
ng=5
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {coil.sym} 940 720 3 0 {name=XLGA l=0.376n}
C {coil.sym} 1200 560 2 1 {name=XLCH l=5.2n}
C {sg13g2_pr/cap_cmim.sym} 1480 560 0 0 {name=CB
model=cap_cmim
w=31.9e-6
l=31.9e-6
m=1
spiceprefix=X
}
C {coil.sym} 760 590 2 1 {name=XLINT l=3.45n}
C {sg13g2_pr/cap_cmim.sym} 840 420 3 0 {name=CINT
model=cap_cmim
w=9.39e-6
l=9.39e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 920 330 2 1 {name=RGB
w=0.5u
l=77.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=40k
}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1180 420 0 0 {name=M2B[1:4]
l=0.13u
w=29u
ng=3
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1200 260 2 1 {name=RPK
w=12.6u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=15.9
}
C {coil.sym} 1200 160 2 1 {name=XLPK l=0.948n}
C {sg13g2_pr/cap_cpara.sym} 1360 700 0 0 {name=CW1
model=cparasitic
C=15f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1040 480 0 0 {name=CW2
model=cparasitic
C=40f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1700 400 0 0 {name=CW3
model=cparasitic
C=40f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 160 780 0 0 {name=CW4
model=cparasitic
C=40f
spiceprefix=X
}
