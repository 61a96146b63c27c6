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
T {formed current} 3000 920 0 0 0.3 0.3 {}
T {input-stage replica} 3980 920 0 0 0.3 0.3 {}
T {stage 2 replica} 4480 920 0 0 0.3 0.3 {}
T {buffer tail reference} 4980 920 0 0 0.3 0.3 {}
T {compensation} 5700 920 0 0 0.3 0.3 {}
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
T {half a unit, feeds
the cascode bias} 2195 110 0 0 0.2 0.2 {}
T {cascode gate
about 0.6 v} 2195 660 0 0 0.2 0.2 {}
T {one mirror unit} 2475 110 0 0 0.2 0.2 {}
T {weak inversion,
falling vgs} 2475 660 0 0 0.2 0.2 {}
T {3.5 kohm} 2615 770 0 0 0.2 0.2 {}
T {leakage only
when off} 2835 660 0 0 0.2 0.2 {}
T {two mirror units} 3075 110 0 0 0.2 0.2 {}
T {two md units,
take the ctat
part away} 3275 650 0 0 0.2 0.2 {}
T {cascodes hold mx
and my at one vds} 3475 350 0 0 0.2 0.2 {}
T {formed current,
about 40 ua} 3475 650 0 0 0.2 0.2 {}
T {copies mx} 3675 650 0 0 0.2 0.2 {}
T {feeds every
replica} 3675 110 0 0 0.2 0.2 {}
T {holds the
replicas off} 3875 110 0 0 0.2 0.2 {}
T {six mps units} 4075 110 0 0 0.2 0.2 {}
T {one m1n finger,
1/32 of m1n} 4075 650 0 0 0.2 0.2 {}
T {ls drop scaled
by 32} 3950 790 0 0 0.2 0.2 {}
T {leakage only
when off} 4275 660 0 0 0.2 0.2 {}
T {one mps unit} 4575 110 0 0 0.2 0.2 {}
T {m2a density,
1/80 of m2a} 4575 650 0 0 0.2 0.2 {}
T {leakage only
when off} 4775 660 0 0 0.2 0.2 {}
T {two mps fingers} 5075 110 0 0 0.2 0.2 {}
T {tail density,
1/95 of the tail} 5075 650 0 0 0.2 0.2 {}
T {2 pf, tail gates
quiet at rf} 5255 650 0 0 0.2 0.2 {}
T {leakage only
when off} 5475 660 0 0 0.2 0.2 {}
T {m1p density at
mrc's current} 5810 110 0 0 0.2 0.2 {}
T {adds it to the
ctat branch} 5995 110 0 0 0.2 0.2 {}
T {one finger at
m1n density} 5795 650 0 0 0.2 0.2 {}
T {ls drop scaled
to one finger} 5670 790 0 0 0.2 0.2 {}
N 80 80 240 80 {lab=VDD}
N 240 80 440 80 {lab=VDD}
N 440 80 760 80 {lab=VDD}
N 760 80 1400 80 {lab=VDD}
N 1400 80 1640 80 {lab=VDD}
N 1640 80 1880 80 {lab=VDD}
N 1880 80 2160 80 {lab=VDD}
N 2160 80 2440 80 {lab=VDD}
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
N 2440 80 3040 80 {lab=VDD}
N 2400 300 3000 300 {lab=pgate}
N 2440 440 2680 440 {lab=ctat}
N 3040 80 3640 80 {lab=VDD}
N 3640 80 3840 80 {lab=VDD}
N 3840 80 4040 80 {lab=VDD}
N 4040 80 4540 80 {lab=VDD}
N 4540 80 5040 80 {lab=VDD}
N 5040 80 5760 80 {lab=VDD}
N 5760 80 5960 80 {lab=VDD}
N 2800 880 3240 880 {lab=VSS}
N 3240 880 3440 880 {lab=VSS}
N 3440 880 3460 880 {lab=VSS}
N 3460 880 3640 880 {lab=VSS}
N 3640 880 3660 880 {lab=VSS}
N 3660 880 4040 880 {lab=VSS}
N 4040 880 4060 880 {lab=VSS}
N 4060 880 4240 880 {lab=VSS}
N 4240 880 4540 880 {lab=VSS}
N 4540 880 4740 880 {lab=VSS}
N 4740 880 5040 880 {lab=VSS}
N 5040 880 5240 880 {lab=VSS}
N 5240 880 5440 880 {lab=VSS}
N 5440 880 5760 880 {lab=VSS}
N 5760 880 5780 880 {lab=VSS}
N 3040 80 3040 130 {lab=VDD}
N 3040 130 3040 170 {lab=VDD}
N 3040 200 3060 200 {lab=VDD}
N 3060 130 3060 200 {lab=VDD}
N 3040 130 3060 130 {lab=VDD}
N 3000 200 3000 300 {lab=pgate}
N 3040 230 3040 400 {lab=shape}
N 3040 400 3240 400 {lab=shape}
N 3240 400 3440 400 {lab=shape}
N 3240 400 3240 570 {lab=shape}
N 3160 600 3200 600 {lab=ctat}
N 3240 630 3240 670 {lab=VSS}
N 3240 670 3240 880 {lab=VSS}
N 3240 600 3260 600 {lab=VSS}
N 3260 600 3260 670 {lab=VSS}
N 3240 670 3260 670 {lab=VSS}
N 3440 400 3440 410 {lab=shape}
N 3360 440 3400 440 {lab=vcas}
N 3440 440 3460 440 {lab=VSS}
N 3460 440 3460 880 {lab=VSS}
N 3440 470 3440 570 {lab=xcas}
N 3360 600 3400 600 {lab=shape}
N 3440 600 3460 600 {lab=VSS}
N 3440 630 3440 880 {lab=VSS}
N 3640 80 3640 130 {lab=VDD}
N 3640 130 3640 170 {lab=VDD}
N 3640 200 3660 200 {lab=VDD}
N 3660 130 3660 200 {lab=VDD}
N 3640 130 3660 130 {lab=VDD}
N 3600 200 3600 260 {lab=pshape}
N 3600 260 3640 260 {lab=pshape}
N 3640 230 3640 260 {lab=pshape}
N 3640 260 3640 300 {lab=pshape}
N 3640 300 3640 410 {lab=pshape}
N 3560 440 3600 440 {lab=vcas}
N 3640 440 3660 440 {lab=VSS}
N 3660 440 3660 880 {lab=VSS}
N 3640 470 3640 570 {lab=ycas}
N 3560 600 3600 600 {lab=shape}
N 3640 600 3660 600 {lab=VSS}
N 3640 630 3640 880 {lab=VSS}
N 3840 80 3840 130 {lab=VDD}
N 3840 130 3840 170 {lab=VDD}
N 3840 200 3860 200 {lab=VDD}
N 3860 130 3860 200 {lab=VDD}
N 3840 130 3860 130 {lab=VDD}
N 3760 200 3800 200 {lab=enbuf}
N 3840 230 3840 300 {lab=pshape}
N 3640 300 3840 300 {lab=pshape}
N 3840 300 4000 300 {lab=pshape}
N 4000 300 4500 300 {lab=pshape}
N 4500 300 5000 300 {lab=pshape}
N 4040 80 4040 130 {lab=VDD}
N 4040 130 4040 170 {lab=VDD}
N 4040 200 4060 200 {lab=VDD}
N 4060 130 4060 200 {lab=VDD}
N 4040 130 4060 130 {lab=VDD}
N 4000 200 4000 300 {lab=pshape}
N 4040 230 4040 400 {lab=VBN1}
N 4040 400 4040 500 {lab=VBN1}
N 4040 500 4040 540 {lab=VBN1}
N 4040 540 4040 570 {lab=VBN1}
N 4040 400 4360 400 {lab=VBN1}
N 4000 600 3980 600 {lab=VBN1}
N 3980 540 3980 600 {lab=VBN1}
N 3980 540 4040 540 {lab=VBN1}
N 4040 600 4060 600 {lab=VSS}
N 4060 600 4060 880 {lab=VSS}
N 4040 630 4040 690 {lab=repsrc}
N 4040 750 4040 880 {lab=VSS}
N 4040 500 4240 500 {lab=VBN1}
N 4160 600 4200 600 {lab=enb}
N 4240 500 4240 570 {lab=VBN1}
N 4240 630 4240 670 {lab=VSS}
N 4240 670 4240 880 {lab=VSS}
N 4240 600 4260 600 {lab=VSS}
N 4260 600 4260 670 {lab=VSS}
N 4240 670 4260 670 {lab=VSS}
N 4540 80 4540 130 {lab=VDD}
N 4540 130 4540 170 {lab=VDD}
N 4540 200 4560 200 {lab=VDD}
N 4560 130 4560 200 {lab=VDD}
N 4540 130 4560 130 {lab=VDD}
N 4500 200 4500 300 {lab=pshape}
N 4540 230 4540 400 {lab=VBN2}
N 4540 400 4540 500 {lab=VBN2}
N 4540 500 4540 540 {lab=VBN2}
N 4540 540 4540 570 {lab=VBN2}
N 4540 400 4860 400 {lab=VBN2}
N 4500 600 4480 600 {lab=VBN2}
N 4480 540 4480 600 {lab=VBN2}
N 4480 540 4540 540 {lab=VBN2}
N 4540 630 4540 670 {lab=VSS}
N 4540 670 4540 880 {lab=VSS}
N 4540 600 4560 600 {lab=VSS}
N 4560 600 4560 670 {lab=VSS}
N 4540 670 4560 670 {lab=VSS}
N 4540 500 4740 500 {lab=VBN2}
N 4660 600 4700 600 {lab=enb}
N 4740 500 4740 570 {lab=VBN2}
N 4740 630 4740 670 {lab=VSS}
N 4740 670 4740 880 {lab=VSS}
N 4740 600 4760 600 {lab=VSS}
N 4760 600 4760 670 {lab=VSS}
N 4740 670 4760 670 {lab=VSS}
N 5040 80 5040 130 {lab=VDD}
N 5040 130 5040 170 {lab=VDD}
N 5040 200 5060 200 {lab=VDD}
N 5060 130 5060 200 {lab=VDD}
N 5040 130 5060 130 {lab=VDD}
N 5000 200 5000 300 {lab=pshape}
N 5040 230 5040 400 {lab=VBT}
N 5040 400 5040 500 {lab=VBT}
N 5040 500 5040 540 {lab=VBT}
N 5040 540 5040 570 {lab=VBT}
N 5040 400 5560 400 {lab=VBT}
N 5000 600 4980 600 {lab=VBT}
N 4980 540 4980 600 {lab=VBT}
N 4980 540 5040 540 {lab=VBT}
N 5040 630 5040 670 {lab=VSS}
N 5040 670 5040 880 {lab=VSS}
N 5040 600 5060 600 {lab=VSS}
N 5060 600 5060 670 {lab=VSS}
N 5040 670 5060 670 {lab=VSS}
N 5040 500 5240 500 {lab=VBT}
N 5240 500 5440 500 {lab=VBT}
N 5240 500 5240 570 {lab=VBT}
N 5240 630 5240 880 {lab=VSS}
N 5360 600 5400 600 {lab=enb}
N 5440 500 5440 570 {lab=VBT}
N 5440 630 5440 670 {lab=VSS}
N 5440 670 5440 880 {lab=VSS}
N 5440 600 5460 600 {lab=VSS}
N 5460 600 5460 670 {lab=VSS}
N 5440 670 5460 670 {lab=VSS}
N 5760 80 5760 130 {lab=VDD}
N 5760 130 5760 170 {lab=VDD}
N 5740 200 5760 200 {lab=VDD}
N 5740 130 5740 200 {lab=VDD}
N 5740 130 5760 130 {lab=VDD}
N 5800 200 5840 200 {lab=cdrain}
N 5840 200 5920 200 {lab=cdrain}
N 5840 200 5840 260 {lab=cdrain}
N 5760 260 5840 260 {lab=cdrain}
N 5760 230 5760 260 {lab=cdrain}
N 5760 260 5760 570 {lab=cdrain}
N 5960 80 5960 130 {lab=VDD}
N 5960 130 5960 170 {lab=VDD}
N 5960 200 5980 200 {lab=VDD}
N 5980 130 5980 200 {lab=VDD}
N 5960 130 5980 130 {lab=VDD}
N 5960 230 5960 300 {lab=ctat}
N 5680 600 5720 600 {lab=VBN1}
N 5760 600 5780 600 {lab=VSS}
N 5780 600 5780 880 {lab=VSS}
N 5760 630 5760 690 {lab=csrc}
N 5760 750 5760 880 {lab=VSS}
N 6160 240 6240 240 {lab=VBN1}
N 6160 320 6240 320 {lab=VBN2}
N 6160 400 6240 400 {lab=VBT}
C {ipin.sym} 80 400 0 0 {name=p1 lab=EN}
C {opin.sym} 6240 240 0 0 {name=p2 lab=VBN1}
C {opin.sym} 6240 320 0 0 {name=p3 lab=VBN2}
C {opin.sym} 6240 400 0 0 {name=p4 lab=VBT}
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
w=14u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 600 0 0 {name=MCB
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 200 0 0 {name=MP6
l=1.75u
w=28u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 600 0 0 {name=MD
l=1u
w=13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2600 720 0 0 {name=RC
w=1u
l=13.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=3.48k
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 600 0 0 {name=MOFFC
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_wire.sym} 3140 400 0 0 {name=p21 sig_type=std_logic lab=shape}
C {lab_pin.sym} 3160 600 0 0 {name=p22 sig_type=std_logic lab=ctat}
C {lab_pin.sym} 3360 440 0 0 {name=p23 sig_type=std_logic lab=vcas}
C {lab_wire.sym} 3440 520 0 0 {name=p24 sig_type=std_logic lab=xcas}
C {lab_pin.sym} 3360 600 0 0 {name=p25 sig_type=std_logic lab=shape}
C {lab_pin.sym} 3560 440 0 0 {name=p26 sig_type=std_logic lab=vcas}
C {lab_wire.sym} 3640 520 0 0 {name=p27 sig_type=std_logic lab=ycas}
C {lab_pin.sym} 3560 600 0 0 {name=p28 sig_type=std_logic lab=shape}
C {lab_wire.sym} 3740 300 0 0 {name=p29 sig_type=std_logic lab=pshape}
C {lab_pin.sym} 3760 200 0 0 {name=p30 sig_type=std_logic lab=enbuf}
C {lab_pin.sym} 4360 400 0 1 {name=p31 sig_type=std_logic lab=VBN1}
C {lab_wire.sym} 4040 660 0 0 {name=p32 sig_type=std_logic lab=repsrc}
C {lab_pin.sym} 4160 600 0 0 {name=p33 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4860 400 0 1 {name=p34 sig_type=std_logic lab=VBN2}
C {lab_pin.sym} 4660 600 0 0 {name=p35 sig_type=std_logic lab=enb}
C {lab_pin.sym} 5560 400 0 1 {name=p36 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 5360 600 0 0 {name=p37 sig_type=std_logic lab=enb}
C {lab_wire.sym} 5760 400 0 0 {name=p38 sig_type=std_logic lab=cdrain}
C {lab_pin.sym} 5960 300 0 1 {name=p39 sig_type=std_logic lab=ctat}
C {lab_pin.sym} 5680 600 0 0 {name=p40 sig_type=std_logic lab=VBN1}
C {lab_wire.sym} 5760 660 0 0 {name=p41 sig_type=std_logic lab=csrc}
C {lab_pin.sym} 6160 240 0 0 {name=p42 sig_type=std_logic lab=VBN1}
C {lab_pin.sym} 6160 320 0 0 {name=p43 sig_type=std_logic lab=VBN2}
C {lab_pin.sym} 6160 400 0 0 {name=p44 sig_type=std_logic lab=VBT}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 200 0 0 {name=MPF[1:2]
l=1.75u
w=28u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 600 0 0 {name=MSF[1:2]
l=1u
w=13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 440 0 0 {name=MXC
l=0.5u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 600 0 0 {name=MX
l=2u
w=13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 440 0 0 {name=MYC
l=0.5u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 600 0 0 {name=MY
l=2u
w=13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 200 0 0 {name=MPS
l=1.75u
w=21u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3820 200 0 0 {name=MOFFS
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 4020 200 0 0 {name=MP3[1:6]
l=1.75u
w=21u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4020 600 0 0 {name=MR1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 4040 720 0 1 {name=RREP
w=2u
l=0.59u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=103
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4220 600 0 0 {name=MOFF1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 200 0 0 {name=MP4
l=1.75u
w=21u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 600 0 0 {name=MR2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4720 600 0 0 {name=MOFF2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 5020 200 0 0 {name=MP5
l=1.75u
w=14u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 5020 600 0 0 {name=MR3
l=0.26u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 5240 600 0 0 {name=CT
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 5420 600 0 0 {name=MOFFT
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 5780 200 0 1 {name=MPC
l=0.13u
w=4.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 5940 200 0 0 {name=MPC2
l=0.13u
w=2.35u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 5740 600 0 0 {name=MRC
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 5760 720 0 1 {name=RREPC
w=1.5u
l=0.59u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=137
}
