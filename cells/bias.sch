v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable} 160 840 0 0 0.3 0.3 {}
T {start-up} 680 840 0 0 0.3 0.3 {}
T {beta multiplier} 1440 840 0 0 0.3 0.3 {}
T {input stage replica} 2140 840 0 0 0.3 0.3 {}
T {stage 2 replica} 2700 840 0 0 0.3 0.3 {}
T {buffer tail reference} 3260 840 0 0 0.3 0.3 {}
T {drives gate
loads only} 275 110 0 0 0.2 0.2 {}
T {second stage, keeps
en a single load} 475 110 0 0 0.2 0.2 {}
T {weak, under 1 ua} 795 110 0 0 0.2 0.2 {}
T {holds start-up off} 795 580 0 0 0.2 0.2 {}
T {1/9 of unit,
outruns pull-up} 995 580 0 0 0.2 0.2 {}
T {pulls pgate
down fast} 1155 580 0 0 0.2 0.2 {}
T {leakage only
when off} 1375 580 0 0 0.2 0.2 {}
T {reference core} 1380 370 0 0 0.2 0.2 {}
T {unit, 24.5 um2 at gm/id 5} 1600 120 0 0 0.2 0.2 {}
T {unit, 81 um2
for offset} 1455 640 0 0 0.2 0.2 {}
T {one of the four k units} 1815 580 0 0 0.2 0.2 {}
T {about 0.1 v drop, 63 um2} 1815 660 0 0 0.2 0.2 {}
T {stops mirror leakage} 2055 110 0 0 0.2 0.2 {}
T {long run over
pmos bank} 2035 505 0 0 0.2 0.2 {}
T {5 units each,
6 ma in m1n} 2320 185 0 0 0.2 0.2 {}
T {m1n density,
2 um fingers} 2255 580 0 0 0.2 0.2 {}
T {coil 4 ohm scaled
by 128/20} 2255 660 0 0 0.2 0.2 {}
T {leakage only
when off} 2455 580 0 0 0.2 0.2 {}
T {route to
input stage} 2555 505 0 0 0.2 0.2 {}
T {trimmed for 3 ma
in m2a} 2880 185 0 0 0.2 0.2 {}
T {m2a density,
2 um fingers} 2815 580 0 0 0.2 0.2 {}
T {leakage only
when off} 3015 580 0 0 0.2 0.2 {}
T {route to
stage 2} 3115 505 0 0 0.2 0.2 {}
T {trimmed for 4.5 ma
in tail} 3440 185 0 0 0.2 0.2 {}
T {one tail finger,
1/76 of the tail} 3375 580 0 0 0.2 0.2 {}
T {2 pf, tail gates
quiet at rf} 3515 350 0 0 0.2 0.2 {}
T {leakage only
when off} 3695 580 0 0 0.2 0.2 {}
T {route to buffer} 3795 505 0 0 0.2 0.2 {}
N 80 80 240 80 {lab=VDD}
N 240 80 440 80 {lab=VDD}
N 440 80 760 80 {lab=VDD}
N 760 80 1540 80 {lab=VDD}
N 1540 80 1780 80 {lab=VDD}
N 1780 80 2020 80 {lab=VDD}
N 2020 80 2220 80 {lab=VDD}
N 2220 80 2780 80 {lab=VDD}
N 2780 80 3340 80 {lab=VDD}
N 80 800 240 800 {lab=VSS}
N 240 800 440 800 {lab=VSS}
N 440 800 760 800 {lab=VSS}
N 760 800 960 800 {lab=VSS}
N 960 800 1120 800 {lab=VSS}
N 1120 800 1340 800 {lab=VSS}
N 1340 800 1440 800 {lab=VSS}
N 1440 800 1540 800 {lab=VSS}
N 1540 800 1780 800 {lab=VSS}
N 1780 800 1800 800 {lab=VSS}
N 1800 800 2020 800 {lab=VSS}
N 2020 800 2220 800 {lab=VSS}
N 2220 800 2240 800 {lab=VSS}
N 2240 800 2420 800 {lab=VSS}
N 2420 800 2540 800 {lab=VSS}
N 2540 800 2780 800 {lab=VSS}
N 2780 800 2980 800 {lab=VSS}
N 2980 800 3100 800 {lab=VSS}
N 3100 800 3340 800 {lab=VSS}
N 3340 800 3500 800 {lab=VSS}
N 3500 800 3660 800 {lab=VSS}
N 3660 800 3780 800 {lab=VSS}
N 80 360 160 360 {lab=EN}
N 160 200 160 360 {lab=EN}
N 160 360 160 520 {lab=EN}
N 160 200 200 200 {lab=EN}
N 160 520 200 520 {lab=EN}
N 240 80 240 130 {lab=VDD}
N 240 130 240 170 {lab=VDD}
N 240 200 260 200 {lab=VDD}
N 260 130 260 200 {lab=VDD}
N 240 130 260 130 {lab=VDD}
N 240 230 240 360 {lab=enb}
N 240 360 240 490 {lab=enb}
N 240 550 240 590 {lab=VSS}
N 240 590 240 800 {lab=VSS}
N 240 520 260 520 {lab=VSS}
N 260 520 260 590 {lab=VSS}
N 240 590 260 590 {lab=VSS}
N 240 360 360 360 {lab=enb}
N 360 200 360 360 {lab=enb}
N 360 360 360 520 {lab=enb}
N 360 200 400 200 {lab=enb}
N 360 520 400 520 {lab=enb}
N 440 80 440 130 {lab=VDD}
N 440 130 440 170 {lab=VDD}
N 440 200 460 200 {lab=VDD}
N 460 130 460 200 {lab=VDD}
N 440 130 460 130 {lab=VDD}
N 440 230 440 360 {lab=enbuf}
N 440 360 440 490 {lab=enbuf}
N 440 360 520 360 {lab=enbuf}
N 440 550 440 590 {lab=VSS}
N 440 590 440 800 {lab=VSS}
N 440 520 460 520 {lab=VSS}
N 460 520 460 590 {lab=VSS}
N 440 590 460 590 {lab=VSS}
N 640 360 680 360 {lab=enb}
N 680 200 680 360 {lab=enb}
N 680 360 680 520 {lab=enb}
N 680 200 720 200 {lab=enb}
N 680 520 720 520 {lab=enb}
N 760 80 760 130 {lab=VDD}
N 760 130 760 170 {lab=VDD}
N 760 200 780 200 {lab=VDD}
N 780 130 780 200 {lab=VDD}
N 760 130 780 130 {lab=VDD}
N 760 230 760 360 {lab=start}
N 760 360 760 490 {lab=start}
N 760 550 760 590 {lab=VSS}
N 760 590 760 800 {lab=VSS}
N 760 520 780 520 {lab=VSS}
N 780 520 780 590 {lab=VSS}
N 760 590 780 590 {lab=VSS}
N 760 360 960 360 {lab=start}
N 960 360 960 490 {lab=start}
N 960 360 1060 360 {lab=start}
N 1060 360 1060 520 {lab=start}
N 1060 520 1080 520 {lab=start}
N 880 520 920 520 {lab=ngate}
N 960 550 960 590 {lab=VSS}
N 960 590 960 800 {lab=VSS}
N 960 520 980 520 {lab=VSS}
N 980 520 980 590 {lab=VSS}
N 960 590 980 590 {lab=VSS}
N 1120 420 1120 490 {lab=pgate}
N 1120 420 1160 420 {lab=pgate}
N 1120 550 1120 590 {lab=VSS}
N 1120 590 1120 800 {lab=VSS}
N 1120 520 1140 520 {lab=VSS}
N 1140 520 1140 590 {lab=VSS}
N 1120 590 1140 590 {lab=VSS}
N 1260 520 1300 520 {lab=enb}
N 1340 400 1340 490 {lab=ngate}
N 1340 400 1440 400 {lab=ngate}
N 1440 400 1540 400 {lab=ngate}
N 1440 400 1440 430 {lab=ngate}
N 1440 490 1440 800 {lab=VSS}
N 1340 550 1340 590 {lab=VSS}
N 1340 590 1340 800 {lab=VSS}
N 1340 520 1360 520 {lab=VSS}
N 1360 520 1360 590 {lab=VSS}
N 1340 590 1360 590 {lab=VSS}
N 1540 80 1540 130 {lab=VDD}
N 1540 130 1540 170 {lab=VDD}
N 1520 200 1540 200 {lab=VDD}
N 1520 130 1520 200 {lab=VDD}
N 1520 130 1540 130 {lab=VDD}
N 1780 80 1780 130 {lab=VDD}
N 1780 130 1780 170 {lab=VDD}
N 1780 200 1800 200 {lab=VDD}
N 1800 130 1800 200 {lab=VDD}
N 1780 130 1800 130 {lab=VDD}
N 1580 200 1700 200 {lab=pgate}
N 1700 200 1740 200 {lab=pgate}
N 1700 200 1700 260 {lab=pgate}
N 1700 260 1780 260 {lab=pgate}
N 1780 230 1780 260 {lab=pgate}
N 1780 260 1780 300 {lab=pgate}
N 1780 300 1780 490 {lab=pgate}
N 1580 520 1620 520 {lab=ngate}
N 1620 520 1740 520 {lab=ngate}
N 1620 460 1620 520 {lab=ngate}
N 1540 460 1620 460 {lab=ngate}
N 1540 230 1540 400 {lab=ngate}
N 1540 400 1540 460 {lab=ngate}
N 1540 460 1540 490 {lab=ngate}
N 1540 550 1540 590 {lab=VSS}
N 1540 590 1540 800 {lab=VSS}
N 1520 520 1540 520 {lab=VSS}
N 1520 520 1520 590 {lab=VSS}
N 1520 590 1540 590 {lab=VSS}
N 1780 550 1780 630 {lab=degen}
N 1780 690 1780 800 {lab=VSS}
N 1780 520 1800 520 {lab=VSS}
N 1800 520 1800 800 {lab=VSS}
N 1780 300 2020 300 {lab=pgate}
N 2020 300 2180 300 {lab=pgate}
N 2180 300 2740 300 {lab=pgate}
N 2740 300 3300 300 {lab=pgate}
N 1940 200 1980 200 {lab=enbuf}
N 2020 80 2020 130 {lab=VDD}
N 2020 130 2020 170 {lab=VDD}
N 2020 200 2040 200 {lab=VDD}
N 2040 130 2040 200 {lab=VDD}
N 2020 130 2040 130 {lab=VDD}
N 2020 230 2020 300 {lab=pgate}
N 2020 300 2020 430 {lab=pgate}
N 2020 490 2020 800 {lab=VSS}
N 2180 200 2180 300 {lab=pgate}
N 2220 80 2220 130 {lab=VDD}
N 2220 130 2220 170 {lab=VDD}
N 2220 200 2240 200 {lab=VDD}
N 2240 130 2240 200 {lab=VDD}
N 2220 130 2240 130 {lab=VDD}
N 2220 230 2220 400 {lab=VBN1}
N 2220 400 2220 440 {lab=VBN1}
N 2220 440 2220 490 {lab=VBN1}
N 2160 520 2180 520 {lab=VBN1}
N 2160 440 2160 520 {lab=VBN1}
N 2160 440 2220 440 {lab=VBN1}
N 2220 550 2220 630 {lab=repsrc}
N 2220 690 2220 800 {lab=VSS}
N 2220 520 2240 520 {lab=VSS}
N 2240 520 2240 800 {lab=VSS}
N 2220 400 2420 400 {lab=VBN1}
N 2420 400 2540 400 {lab=VBN1}
N 2540 400 2620 400 {lab=VBN1}
N 2420 400 2420 490 {lab=VBN1}
N 2340 520 2380 520 {lab=enb}
N 2420 550 2420 590 {lab=VSS}
N 2420 590 2420 800 {lab=VSS}
N 2420 520 2440 520 {lab=VSS}
N 2440 520 2440 590 {lab=VSS}
N 2420 590 2440 590 {lab=VSS}
N 2540 400 2540 430 {lab=VBN1}
N 2540 490 2540 800 {lab=VSS}
N 2740 200 2740 300 {lab=pgate}
N 2780 80 2780 130 {lab=VDD}
N 2780 130 2780 170 {lab=VDD}
N 2780 200 2800 200 {lab=VDD}
N 2800 130 2800 200 {lab=VDD}
N 2780 130 2800 130 {lab=VDD}
N 2780 230 2780 400 {lab=VBN2}
N 2780 400 2780 440 {lab=VBN2}
N 2780 440 2780 490 {lab=VBN2}
N 2720 520 2740 520 {lab=VBN2}
N 2720 440 2720 520 {lab=VBN2}
N 2720 440 2780 440 {lab=VBN2}
N 2780 550 2780 590 {lab=VSS}
N 2780 590 2780 800 {lab=VSS}
N 2780 520 2800 520 {lab=VSS}
N 2800 520 2800 590 {lab=VSS}
N 2780 590 2800 590 {lab=VSS}
N 2780 400 2980 400 {lab=VBN2}
N 2980 400 3100 400 {lab=VBN2}
N 3100 400 3180 400 {lab=VBN2}
N 2980 400 2980 490 {lab=VBN2}
N 2900 520 2940 520 {lab=enb}
N 2980 550 2980 590 {lab=VSS}
N 2980 590 2980 800 {lab=VSS}
N 2980 520 3000 520 {lab=VSS}
N 3000 520 3000 590 {lab=VSS}
N 2980 590 3000 590 {lab=VSS}
N 3100 400 3100 430 {lab=VBN2}
N 3100 490 3100 800 {lab=VSS}
N 3300 200 3300 300 {lab=pgate}
N 3340 80 3340 130 {lab=VDD}
N 3340 130 3340 170 {lab=VDD}
N 3340 200 3360 200 {lab=VDD}
N 3360 130 3360 200 {lab=VDD}
N 3340 130 3360 130 {lab=VDD}
N 3340 230 3340 400 {lab=VBT}
N 3340 400 3340 440 {lab=VBT}
N 3340 440 3340 490 {lab=VBT}
N 3280 520 3300 520 {lab=VBT}
N 3280 440 3280 520 {lab=VBT}
N 3280 440 3340 440 {lab=VBT}
N 3340 550 3340 590 {lab=VSS}
N 3340 590 3340 800 {lab=VSS}
N 3340 520 3360 520 {lab=VSS}
N 3360 520 3360 590 {lab=VSS}
N 3340 590 3360 590 {lab=VSS}
N 3340 400 3500 400 {lab=VBT}
N 3500 400 3660 400 {lab=VBT}
N 3660 400 3780 400 {lab=VBT}
N 3780 400 3940 400 {lab=VBT}
N 3500 400 3500 430 {lab=VBT}
N 3500 490 3500 800 {lab=VSS}
N 3660 400 3660 490 {lab=VBT}
N 3580 520 3620 520 {lab=enb}
N 3660 550 3660 590 {lab=VSS}
N 3660 590 3660 800 {lab=VSS}
N 3660 520 3680 520 {lab=VSS}
N 3680 520 3680 590 {lab=VSS}
N 3660 590 3680 590 {lab=VSS}
N 3780 400 3780 430 {lab=VBT}
N 3780 490 3780 800 {lab=VSS}
N 3860 240 3940 240 {lab=VBN1}
N 3860 320 3940 320 {lab=VBN2}
C {ipin.sym} 80 360 0 0 {name=p1 lab=EN}
C {opin.sym} 3940 240 0 0 {name=p2 lab=VBN1}
C {opin.sym} 3940 320 0 0 {name=p3 lab=VBN2}
C {opin.sym} 3940 400 0 0 {name=p4 lab=VBT}
C {iopin.sym} 80 80 0 1 {name=p5 lab=VDD}
C {iopin.sym} 80 800 0 1 {name=p6 lab=VSS}
C {lab_pin.sym} 520 360 0 1 {name=p7 sig_type=std_logic lab=enbuf}
C {lab_pin.sym} 640 360 0 0 {name=p8 sig_type=std_logic lab=enb}
C {lab_pin.sym} 880 520 0 0 {name=p9 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1160 420 0 1 {name=p10 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1260 520 0 0 {name=p11 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1940 200 0 0 {name=p12 sig_type=std_logic lab=enbuf}
C {lab_pin.sym} 2340 520 0 0 {name=p13 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2620 400 0 1 {name=p14 sig_type=std_logic lab=VBN1}
C {lab_pin.sym} 2900 520 0 0 {name=p15 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3180 400 0 1 {name=p16 sig_type=std_logic lab=VBN2}
C {lab_pin.sym} 3580 520 0 0 {name=p17 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3860 240 0 0 {name=p18 sig_type=std_logic lab=VBN1}
C {lab_pin.sym} 3860 320 0 0 {name=p19 sig_type=std_logic lab=VBN2}
C {lab_wire.sym} 320 360 0 0 {name=p25 sig_type=std_logic lab=enb}
C {lab_wire.sym} 880 360 0 0 {name=p20 sig_type=std_logic lab=start}
C {lab_wire.sym} 1500 400 0 0 {name=p21 sig_type=std_logic lab=ngate}
C {lab_wire.sym} 1920 300 0 0 {name=p22 sig_type=std_logic lab=pgate}
C {lab_wire.sym} 1780 600 0 0 {name=p23 sig_type=std_logic lab=degen}
C {lab_wire.sym} 2220 600 0 0 {name=p24 sig_type=std_logic lab=repsrc}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 200 0 0 {name=MINVP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 520 0 0 {name=MINVN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 200 0 0 {name=MBUFP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=MBUFN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 1 {name=MP1
l=1.75u
w=14u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 200 0 0 {name=MP2
l=1.75u
w=14u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 520 0 1 {name=MN1
l=3u
w=27u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 520 0 0 {name=MN2[1:4]
l=3u
w=27u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1780 660 0 1 {name=RREF
w=3u
l=21u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=1.84k
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=MSTART
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 520 0 0 {name=MSENSE
l=3u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 200 0 0 {name=MSPULL
l=20u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 520 0 0 {name=MSOFF
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MOFFP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 520 0 0 {name=MOFFN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 520 0 0 {name=MOFF1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 520 0 0 {name=MOFF2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 520 0 0 {name=MOFFT
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MP3[1:4]
l=1.75u
w=70u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 520 0 0 {name=MR1[1:5]
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2220 660 0 1 {name=RREP
w=10u
l=0.7u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=25.2
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 200 0 0 {name=MP4
l=1.75u
w=61.2u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 520 0 0 {name=MR2[1:4]
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 200 0 0 {name=MP5
l=1.75u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 520 0 0 {name=MR3
l=0.26u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 3500 460 0 0 {name=CT
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 2020 460 0 0 {name=CW1
model=cparasitic
C=100f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1440 460 0 0 {name=CW2
model=cparasitic
C=50f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 2540 460 0 0 {name=CW3
model=cparasitic
C=50f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 3100 460 0 0 {name=CW4
model=cparasitic
C=20f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 3780 460 0 0 {name=CW5
model=cparasitic
C=20f
spiceprefix=X
}
