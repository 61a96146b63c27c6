v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable} 160 920 0 0 0.3 0.3 {}
T {start-up} 680 920 0 0 0.3 0.3 {}
T {beta multiplier} 1400 920 0 0 0.3 0.3 {}
T {temperature shaping} 2380 920 0 0 0.3 0.3 {}
T {input-stage replica} 2980 920 0 0 0.3 0.3 {}
T {stage 2 replica} 3660 920 0 0 0.3 0.3 {}
T {buffer tail reference} 4340 920 0 0 0.3 0.3 {}
T {compensation} 5280 920 0 0 0.3 0.3 {}
T {drives gate
loads only} 275 110 0 0 0.2 0.2 {}
T {second stage, keeps
en a single load} 475 110 0 0 0.2 0.2 {}
T {weak, under 1 ua} 795 110 0 0 0.2 0.2 {}
T {holds start-up off} 795 660 0 0 0.2 0.2 {}
T {1/9 of unit,
outruns pull-up} 995 660 0 0 0.2 0.2 {}
T {pulls pgate
down fast} 1195 660 0 0 0.2 0.2 {}
T {stops mirror
leakage} 1435 110 0 0 0.2 0.2 {}
T {leakage only
when off} 1435 660 0 0 0.2 0.2 {}
T {mirror unit,
about 50 ua} 1690 110 0 0 0.2 0.2 {}
T {mirror unit} 1915 110 0 0 0.2 0.2 {}
T {unit, 81 um2
for offset} 1530 690 0 0 0.2 0.2 {}
T {cascode, mn2 drain
held near 0.25 v} 1930 460 0 0 0.2 0.2 {}
T {the four k units} 1915 650 0 0 0.2 0.2 {}
T {sets the ptat
current} 1790 790 0 0 0.2 0.2 {}
T {feeds the
cascode bias} 2195 110 0 0 0.2 0.2 {}
T {cascode gate
about 0.6 v} 2195 660 0 0 0.2 0.2 {}
T {2.25 mirror units} 2475 110 0 0 0.2 0.2 {}
T {weak inversion,
falling vgs} 2475 660 0 0 0.2 0.2 {}
T {2.1 kohm} 2615 770 0 0 0.2 0.2 {}
T {leakage only
when off} 2835 660 0 0 0.2 0.2 {}
T {33 mirror units} 3075 110 0 0 0.2 0.2 {}
T {m1n density,
1/64 of m1n} 3075 660 0 0 0.2 0.2 {}
T {ls drop scaled
by 64/5} 2950 790 0 0 0.2 0.2 {}
T {leakage only
when off} 3275 660 0 0 0.2 0.2 {}
T {14 times md} 3490 640 0 0 0.2 0.2 {}
T {6 mirror units} 3755 110 0 0 0.2 0.2 {}
T {m2a density,
1/30 of m2a} 3755 660 0 0 0.2 0.2 {}
T {leakage only
when off} 3955 660 0 0 0.2 0.2 {}
T {2.5 times md} 4170 640 0 0 0.2 0.2 {}
T {1.75 mirror units} 4435 110 0 0 0.2 0.2 {}
T {one tail finger,
1/76 of the tail} 4435 660 0 0 0.2 0.2 {}
T {2 pf, tail gates
quiet at rf} 4615 650 0 0 0.2 0.2 {}
T {leakage only
when off} 4835 660 0 0 0.2 0.2 {}
T {0.75 times md} 5050 640 0 0 0.2 0.2 {}
T {m1p scaled to
three fingers} 5410 110 0 0 0.2 0.2 {}
T {adds it to the
ctat branch} 5595 110 0 0 0.2 0.2 {}
T {three m1n fingers on
an m1p replica} 5395 650 0 0 0.2 0.2 {}
T {ls drop scaled
to three fingers} 5270 790 0 0 0.2 0.2 {}
N 80 80 240 80 {lab=VDD}
N 240 80 440 80 {lab=VDD}
N 440 80 760 80 {lab=VDD}
N 760 80 1400 80 {lab=VDD}
N 1400 80 1640 80 {lab=VDD}
N 1640 80 1880 80 {lab=VDD}
N 1880 80 2160 80 {lab=VDD}
N 2160 80 2440 80 {lab=VDD}
N 2440 80 3040 80 {lab=VDD}
N 3040 80 3720 80 {lab=VDD}
N 3720 80 4400 80 {lab=VDD}
N 4400 80 5360 80 {lab=VDD}
N 5360 80 5560 80 {lab=VDD}
N 80 880 240 880 {lab=VSS}
N 240 880 440 880 {lab=VSS}
N 440 880 760 880 {lab=VSS}
N 760 880 960 880 {lab=VSS}
N 960 880 1160 880 {lab=VSS}
N 1160 880 1400 880 {lab=VSS}
N 1400 880 1640 880 {lab=VSS}
N 1640 880 1760 880 {lab=VSS}
N 1760 880 1880 880 {lab=VSS}
N 1880 880 1900 880 {lab=VSS}
N 1900 880 2160 880 {lab=VSS}
N 2160 880 2440 880 {lab=VSS}
N 2440 880 2600 880 {lab=VSS}
N 2600 880 2800 880 {lab=VSS}
N 2800 880 3040 880 {lab=VSS}
N 3040 880 3060 880 {lab=VSS}
N 3060 880 3240 880 {lab=VSS}
N 3240 880 3440 880 {lab=VSS}
N 3440 880 3720 880 {lab=VSS}
N 3720 880 3920 880 {lab=VSS}
N 3920 880 4120 880 {lab=VSS}
N 4120 880 4400 880 {lab=VSS}
N 4400 880 4600 880 {lab=VSS}
N 4600 880 4800 880 {lab=VSS}
N 4800 880 5000 880 {lab=VSS}
N 5000 880 5360 880 {lab=VSS}
N 5360 880 5380 880 {lab=VSS}
N 80 400 160 400 {lab=EN}
N 160 200 160 400 {lab=EN}
N 160 400 160 600 {lab=EN}
N 160 200 200 200 {lab=EN}
N 160 600 200 600 {lab=EN}
N 240 80 240 130 {lab=VDD}
N 240 130 240 170 {lab=VDD}
N 240 200 260 200 {lab=VDD}
N 260 130 260 200 {lab=VDD}
N 240 130 260 130 {lab=VDD}
N 240 230 240 400 {lab=enb}
N 240 400 240 570 {lab=enb}
N 240 630 240 670 {lab=VSS}
N 240 670 240 880 {lab=VSS}
N 240 600 260 600 {lab=VSS}
N 260 600 260 670 {lab=VSS}
N 240 670 260 670 {lab=VSS}
N 240 400 360 400 {lab=enb}
N 360 200 360 400 {lab=enb}
N 360 400 360 600 {lab=enb}
N 360 200 400 200 {lab=enb}
N 360 600 400 600 {lab=enb}
N 440 80 440 130 {lab=VDD}
N 440 130 440 170 {lab=VDD}
N 440 200 460 200 {lab=VDD}
N 460 130 460 200 {lab=VDD}
N 440 130 460 130 {lab=VDD}
N 440 230 440 400 {lab=enbuf}
N 440 400 440 570 {lab=enbuf}
N 440 400 520 400 {lab=enbuf}
N 440 630 440 670 {lab=VSS}
N 440 670 440 880 {lab=VSS}
N 440 600 460 600 {lab=VSS}
N 460 600 460 670 {lab=VSS}
N 440 670 460 670 {lab=VSS}
N 640 400 680 400 {lab=enb}
N 680 200 680 400 {lab=enb}
N 680 400 680 600 {lab=enb}
N 680 200 720 200 {lab=enb}
N 680 600 720 600 {lab=enb}
N 760 80 760 130 {lab=VDD}
N 760 130 760 170 {lab=VDD}
N 760 200 780 200 {lab=VDD}
N 780 130 780 200 {lab=VDD}
N 760 130 780 130 {lab=VDD}
N 760 230 760 400 {lab=start}
N 760 400 760 570 {lab=start}
N 760 630 760 670 {lab=VSS}
N 760 670 760 880 {lab=VSS}
N 760 600 780 600 {lab=VSS}
N 780 600 780 670 {lab=VSS}
N 760 670 780 670 {lab=VSS}
N 760 400 960 400 {lab=start}
N 960 400 960 570 {lab=start}
N 960 400 1100 400 {lab=start}
N 1100 400 1100 600 {lab=start}
N 1100 600 1120 600 {lab=start}
N 880 600 920 600 {lab=ngate}
N 960 630 960 670 {lab=VSS}
N 960 670 960 880 {lab=VSS}
N 960 600 980 600 {lab=VSS}
N 980 600 980 670 {lab=VSS}
N 960 670 980 670 {lab=VSS}
N 1160 300 1160 570 {lab=pgate}
N 1160 630 1160 670 {lab=VSS}
N 1160 670 1160 880 {lab=VSS}
N 1160 600 1180 600 {lab=VSS}
N 1180 600 1180 670 {lab=VSS}
N 1160 670 1180 670 {lab=VSS}
N 1160 300 1400 300 {lab=pgate}
N 1400 300 1800 300 {lab=pgate}
N 1320 200 1360 200 {lab=enbuf}
N 1400 80 1400 130 {lab=VDD}
N 1400 130 1400 170 {lab=VDD}
N 1400 200 1420 200 {lab=VDD}
N 1420 130 1420 200 {lab=VDD}
N 1400 130 1420 130 {lab=VDD}
N 1400 230 1400 300 {lab=pgate}
N 1320 600 1360 600 {lab=enb}
N 1400 500 1400 570 {lab=ngate}
N 1400 500 1640 500 {lab=ngate}
N 1400 630 1400 670 {lab=VSS}
N 1400 670 1400 880 {lab=VSS}
N 1400 600 1420 600 {lab=VSS}
N 1420 600 1420 670 {lab=VSS}
N 1400 670 1420 670 {lab=VSS}
N 1640 80 1640 130 {lab=VDD}
N 1640 130 1640 170 {lab=VDD}
N 1620 200 1640 200 {lab=VDD}
N 1620 130 1620 200 {lab=VDD}
N 1620 130 1640 130 {lab=VDD}
N 1640 230 1640 500 {lab=ngate}
N 1640 500 1640 540 {lab=ngate}
N 1640 540 1640 570 {lab=ngate}
N 1680 200 1800 200 {lab=pgate}
N 1800 200 1840 200 {lab=pgate}
N 1800 200 1800 260 {lab=pgate}
N 1800 260 1880 260 {lab=pgate}
N 1800 260 1800 300 {lab=pgate}
N 1880 80 1880 130 {lab=VDD}
N 1880 130 1880 170 {lab=VDD}
N 1880 200 1900 200 {lab=VDD}
N 1900 130 1900 200 {lab=VDD}
N 1880 130 1900 130 {lab=VDD}
N 1880 230 1880 260 {lab=pgate}
N 1880 260 1880 300 {lab=pgate}
N 1880 300 1880 410 {lab=pgate}
N 1880 300 2120 300 {lab=pgate}
N 2120 300 2400 300 {lab=pgate}
N 2400 300 3000 300 {lab=pgate}
N 3000 300 3680 300 {lab=pgate}
N 3680 300 4360 300 {lab=pgate}
N 1760 440 1880 440 {lab=VSS}
N 1760 440 1760 880 {lab=VSS}
N 1920 440 2160 440 {lab=vcas}
N 1880 470 1880 570 {lab=ncas}
N 1620 600 1640 600 {lab=VSS}
N 1620 600 1620 670 {lab=VSS}
N 1620 670 1640 670 {lab=VSS}
N 1640 630 1640 670 {lab=VSS}
N 1640 670 1640 880 {lab=VSS}
N 1680 600 1700 600 {lab=ngate}
N 1700 600 1840 600 {lab=ngate}
N 1700 540 1700 600 {lab=ngate}
N 1640 540 1700 540 {lab=ngate}
N 1880 600 1900 600 {lab=VSS}
N 1900 600 1900 880 {lab=VSS}
N 1880 630 1880 710 {lab=degen}
N 1880 770 1880 880 {lab=VSS}
N 2160 80 2160 130 {lab=VDD}
N 2160 130 2160 170 {lab=VDD}
N 2160 200 2180 200 {lab=VDD}
N 2180 130 2180 200 {lab=VDD}
N 2160 130 2180 130 {lab=VDD}
N 2120 200 2120 300 {lab=pgate}
N 2160 230 2160 440 {lab=vcas}
N 2160 440 2160 540 {lab=vcas}
N 2160 540 2160 570 {lab=vcas}
N 2120 600 2100 600 {lab=vcas}
N 2100 540 2100 600 {lab=vcas}
N 2100 540 2160 540 {lab=vcas}
N 2160 630 2160 670 {lab=VSS}
N 2160 670 2160 880 {lab=VSS}
N 2160 600 2180 600 {lab=VSS}
N 2180 600 2180 670 {lab=VSS}
N 2160 670 2180 670 {lab=VSS}
N 2440 80 2440 130 {lab=VDD}
N 2440 130 2440 170 {lab=VDD}
N 2440 200 2460 200 {lab=VDD}
N 2460 130 2460 200 {lab=VDD}
N 2440 130 2460 130 {lab=VDD}
N 2400 200 2400 300 {lab=pgate}
N 2440 230 2440 440 {lab=ctat}
N 2440 440 2440 500 {lab=ctat}
N 2440 500 2440 540 {lab=ctat}
N 2440 540 2440 570 {lab=ctat}
N 2400 600 2380 600 {lab=ctat}
N 2380 540 2380 600 {lab=ctat}
N 2380 540 2440 540 {lab=ctat}
N 2440 630 2440 670 {lab=VSS}
N 2440 670 2440 880 {lab=VSS}
N 2440 600 2460 600 {lab=VSS}
N 2460 600 2460 670 {lab=VSS}
N 2440 670 2460 670 {lab=VSS}
N 2440 500 2600 500 {lab=ctat}
N 2600 500 2800 500 {lab=ctat}
N 2600 500 2600 690 {lab=ctat}
N 2600 750 2600 880 {lab=VSS}
N 2720 600 2760 600 {lab=enb}
N 2800 500 2800 570 {lab=ctat}
N 2800 630 2800 670 {lab=VSS}
N 2800 670 2800 880 {lab=VSS}
N 2800 600 2820 600 {lab=VSS}
N 2820 600 2820 670 {lab=VSS}
N 2800 670 2820 670 {lab=VSS}
N 2440 440 3480 440 {lab=ctat}
N 3480 440 4160 440 {lab=ctat}
N 4160 440 5040 440 {lab=ctat}
N 5040 440 5560 440 {lab=ctat}
N 3040 80 3040 130 {lab=VDD}
N 3040 130 3040 170 {lab=VDD}
N 3040 200 3060 200 {lab=VDD}
N 3060 130 3060 200 {lab=VDD}
N 3040 130 3060 130 {lab=VDD}
N 3000 200 3000 300 {lab=pgate}
N 3040 230 3040 400 {lab=VBN1}
N 3040 400 3040 500 {lab=VBN1}
N 3040 500 3040 540 {lab=VBN1}
N 3040 540 3040 570 {lab=VBN1}
N 3040 400 3560 400 {lab=VBN1}
N 3000 600 2980 600 {lab=VBN1}
N 2980 540 2980 600 {lab=VBN1}
N 2980 540 3040 540 {lab=VBN1}
N 3040 600 3060 600 {lab=VSS}
N 3060 600 3060 880 {lab=VSS}
N 3040 630 3040 690 {lab=repsrc}
N 3040 750 3040 880 {lab=VSS}
N 3040 500 3240 500 {lab=VBN1}
N 3240 500 3440 500 {lab=VBN1}
N 3160 600 3200 600 {lab=enb}
N 3240 500 3240 570 {lab=VBN1}
N 3240 630 3240 670 {lab=VSS}
N 3240 670 3240 880 {lab=VSS}
N 3240 600 3260 600 {lab=VSS}
N 3260 600 3260 670 {lab=VSS}
N 3240 670 3260 670 {lab=VSS}
N 3440 500 3440 570 {lab=VBN1}
N 3480 440 3480 600 {lab=ctat}
N 3440 630 3440 670 {lab=VSS}
N 3440 670 3440 880 {lab=VSS}
N 3420 600 3440 600 {lab=VSS}
N 3420 600 3420 670 {lab=VSS}
N 3420 670 3440 670 {lab=VSS}
N 3720 80 3720 130 {lab=VDD}
N 3720 130 3720 170 {lab=VDD}
N 3720 200 3740 200 {lab=VDD}
N 3740 130 3740 200 {lab=VDD}
N 3720 130 3740 130 {lab=VDD}
N 3680 200 3680 300 {lab=pgate}
N 3720 230 3720 400 {lab=VBN2}
N 3720 400 3720 500 {lab=VBN2}
N 3720 500 3720 540 {lab=VBN2}
N 3720 540 3720 570 {lab=VBN2}
N 3720 400 4240 400 {lab=VBN2}
N 3680 600 3660 600 {lab=VBN2}
N 3660 540 3660 600 {lab=VBN2}
N 3660 540 3720 540 {lab=VBN2}
N 3720 630 3720 670 {lab=VSS}
N 3720 670 3720 880 {lab=VSS}
N 3720 600 3740 600 {lab=VSS}
N 3740 600 3740 670 {lab=VSS}
N 3720 670 3740 670 {lab=VSS}
N 3720 500 3920 500 {lab=VBN2}
N 3920 500 4120 500 {lab=VBN2}
N 3840 600 3880 600 {lab=enb}
N 3920 500 3920 570 {lab=VBN2}
N 3920 630 3920 670 {lab=VSS}
N 3920 670 3920 880 {lab=VSS}
N 3920 600 3940 600 {lab=VSS}
N 3940 600 3940 670 {lab=VSS}
N 3920 670 3940 670 {lab=VSS}
N 4120 500 4120 570 {lab=VBN2}
N 4160 440 4160 600 {lab=ctat}
N 4120 630 4120 670 {lab=VSS}
N 4120 670 4120 880 {lab=VSS}
N 4100 600 4120 600 {lab=VSS}
N 4100 600 4100 670 {lab=VSS}
N 4100 670 4120 670 {lab=VSS}
N 4400 80 4400 130 {lab=VDD}
N 4400 130 4400 170 {lab=VDD}
N 4400 200 4420 200 {lab=VDD}
N 4420 130 4420 200 {lab=VDD}
N 4400 130 4420 130 {lab=VDD}
N 4360 200 4360 300 {lab=pgate}
N 4400 230 4400 400 {lab=VBT}
N 4400 400 4400 500 {lab=VBT}
N 4400 500 4400 540 {lab=VBT}
N 4400 540 4400 570 {lab=VBT}
N 4400 400 5120 400 {lab=VBT}
N 4360 600 4340 600 {lab=VBT}
N 4340 540 4340 600 {lab=VBT}
N 4340 540 4400 540 {lab=VBT}
N 4400 630 4400 670 {lab=VSS}
N 4400 670 4400 880 {lab=VSS}
N 4400 600 4420 600 {lab=VSS}
N 4420 600 4420 670 {lab=VSS}
N 4400 670 4420 670 {lab=VSS}
N 4400 500 4600 500 {lab=VBT}
N 4600 500 4800 500 {lab=VBT}
N 4800 500 5000 500 {lab=VBT}
N 4600 500 4600 570 {lab=VBT}
N 4600 630 4600 880 {lab=VSS}
N 4720 600 4760 600 {lab=enb}
N 4800 500 4800 570 {lab=VBT}
N 4800 630 4800 670 {lab=VSS}
N 4800 670 4800 880 {lab=VSS}
N 4800 600 4820 600 {lab=VSS}
N 4820 600 4820 670 {lab=VSS}
N 4800 670 4820 670 {lab=VSS}
N 5000 500 5000 570 {lab=VBT}
N 5040 440 5040 600 {lab=ctat}
N 5000 630 5000 670 {lab=VSS}
N 5000 670 5000 880 {lab=VSS}
N 4980 600 5000 600 {lab=VSS}
N 4980 600 4980 670 {lab=VSS}
N 4980 670 5000 670 {lab=VSS}
N 5360 80 5360 130 {lab=VDD}
N 5360 130 5360 170 {lab=VDD}
N 5340 200 5360 200 {lab=VDD}
N 5340 130 5340 200 {lab=VDD}
N 5340 130 5360 130 {lab=VDD}
N 5400 200 5440 200 {lab=cdrain}
N 5440 200 5520 200 {lab=cdrain}
N 5440 200 5440 260 {lab=cdrain}
N 5360 260 5440 260 {lab=cdrain}
N 5360 230 5360 260 {lab=cdrain}
N 5360 260 5360 570 {lab=cdrain}
N 5560 80 5560 130 {lab=VDD}
N 5560 130 5560 170 {lab=VDD}
N 5560 200 5580 200 {lab=VDD}
N 5580 130 5580 200 {lab=VDD}
N 5560 130 5580 130 {lab=VDD}
N 5560 230 5560 440 {lab=ctat}
N 5280 600 5320 600 {lab=VBN1}
N 5360 600 5380 600 {lab=VSS}
N 5380 600 5380 880 {lab=VSS}
N 5360 630 5360 690 {lab=csrc}
N 5360 750 5360 880 {lab=VSS}
N 5760 240 5840 240 {lab=VBN1}
N 5760 320 5840 320 {lab=VBN2}
N 5760 400 5840 400 {lab=VBT}
C {ipin.sym} 80 400 0 0 {name=p1 lab=EN}
C {opin.sym} 5840 240 0 0 {name=p2 lab=VBN1}
C {opin.sym} 5840 320 0 0 {name=p3 lab=VBN2}
C {opin.sym} 5840 400 0 0 {name=p4 lab=VBT}
C {iopin.sym} 80 80 0 1 {name=p5 lab=VDD}
C {iopin.sym} 80 880 0 1 {name=p6 lab=VSS}
C {lab_wire.sym} 300 400 0 0 {name=p7 sig_type=std_logic lab=enb}
C {lab_pin.sym} 520 400 0 1 {name=p8 sig_type=std_logic lab=enbuf}
C {lab_pin.sym} 640 400 0 0 {name=p9 sig_type=std_logic lab=enb}
C {lab_wire.sym} 860 400 0 0 {name=p10 sig_type=std_logic lab=start}
C {lab_pin.sym} 880 600 0 0 {name=p11 sig_type=std_logic lab=ngate}
C {lab_wire.sym} 1280 300 0 0 {name=p12 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1320 200 0 0 {name=p13 sig_type=std_logic lab=enbuf}
C {lab_pin.sym} 1320 600 0 0 {name=p14 sig_type=std_logic lab=enb}
C {lab_wire.sym} 1520 500 0 0 {name=p15 sig_type=std_logic lab=ngate}
C {lab_wire.sym} 1880 520 0 0 {name=p16 sig_type=std_logic lab=ncas}
C {lab_wire.sym} 1880 680 0 0 {name=p17 sig_type=std_logic lab=degen}
C {lab_wire.sym} 2060 440 0 0 {name=p18 sig_type=std_logic lab=vcas}
C {lab_wire.sym} 2560 440 0 0 {name=p19 sig_type=std_logic lab=ctat}
C {lab_pin.sym} 2720 600 0 0 {name=p20 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3560 400 0 1 {name=p21 sig_type=std_logic lab=VBN1}
C {lab_wire.sym} 3040 660 0 0 {name=p22 sig_type=std_logic lab=repsrc}
C {lab_pin.sym} 3160 600 0 0 {name=p23 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4240 400 0 1 {name=p24 sig_type=std_logic lab=VBN2}
C {lab_pin.sym} 3840 600 0 0 {name=p25 sig_type=std_logic lab=enb}
C {lab_pin.sym} 5120 400 0 1 {name=p26 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 4720 600 0 0 {name=p27 sig_type=std_logic lab=enb}
C {lab_wire.sym} 5360 400 0 0 {name=p28 sig_type=std_logic lab=cdrain}
C {lab_pin.sym} 5280 600 0 0 {name=p29 sig_type=std_logic lab=VBN1}
C {lab_wire.sym} 5360 660 0 0 {name=p30 sig_type=std_logic lab=csrc}
C {lab_pin.sym} 5760 240 0 0 {name=p31 sig_type=std_logic lab=VBN1}
C {lab_pin.sym} 5760 320 0 0 {name=p32 sig_type=std_logic lab=VBN2}
C {lab_pin.sym} 5760 400 0 0 {name=p33 sig_type=std_logic lab=VBT}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 200 0 0 {name=MINVP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 600 0 0 {name=MINVN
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
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=MBUFN
l=0.13u
w=0.5u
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
C {sg13g2_pr/sg13_lv_nmos.sym} 740 600 0 0 {name=MSOFF
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 600 0 0 {name=MSENSE
l=3u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 600 0 0 {name=MSTART
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 200 0 0 {name=MOFFP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 600 0 0 {name=MOFFN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 200 0 1 {name=MP1
l=1.75u
w=28u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 200 0 0 {name=MP2
l=1.75u
w=28u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 600 0 1 {name=MN1
l=3u
w=27u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 440 0 1 {name=MC2
l=0.5u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 600 0 0 {name=MN2[1:4]
l=3u
w=27u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1880 740 0 1 {name=RREF
w=3u
l=21u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=1.84k
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 200 0 0 {name=MP7
l=1.75u
w=28u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 600 0 0 {name=MCB
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 200 0 0 {name=MP6
l=1.75u
w=63u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 600 0 0 {name=MD
l=1u
w=26u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2600 720 0 0 {name=RC
w=1u
l=8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=2.14k
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 600 0 0 {name=MOFFC
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 200 0 0 {name=MP3[1:33]
l=1.75u
w=28u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 600 0 0 {name=MR1[1:5]
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 3040 720 0 1 {name=RREP
w=5u
l=0.7u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=50.4
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 600 0 0 {name=MOFF1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 600 0 1 {name=MS1[1:14]
l=1u
w=26u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 200 0 0 {name=MP4[1:6]
l=1.75u
w=28u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 600 0 0 {name=MR2[1:2]
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 600 0 0 {name=MOFF2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4140 600 0 1 {name=MS2
l=1u
w=65u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 4380 200 0 0 {name=MP5
l=1.75u
w=49u
ng=7
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 600 0 0 {name=MR3
l=0.26u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 4600 600 0 0 {name=CT
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 600 0 0 {name=MOFFT
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 5020 600 0 1 {name=MS3
l=1u
w=19.5u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 5380 200 0 1 {name=MPC
l=0.13u
w=9.6u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 5540 200 0 0 {name=MPC2
l=0.13u
w=3.7u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 5340 600 0 0 {name=MRC
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 5360 720 0 1 {name=RREPC
w=3u
l=0.7u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=83.9
}
