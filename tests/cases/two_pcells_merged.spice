* core, one device per drawn PCell
.subckt core A B G VSS
Xrfnmos1 A G VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 pre_layout=0 rfmode=1
Xnmos1 B G VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ad=3.8e-13 as=6.8e-13 pd=2.76e-06 ps=5.36e-06 pre_layout=0
X4 A G cap_cmim l=2u w=2u
Cw0 A G 1.5e-16
Cw1 B VSS 2.25e-16
Rfloat0 net_3_1 0 1e15
.ends core
