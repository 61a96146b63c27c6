* core, extracted by Magic
.subckt core A B G VSS
X0 A G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0 rfmode=1
X1 VSS G A VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X2 B G VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X3 VSS G B VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X4 A G cap_cmim l=2u w=2u
Cw0 A G 1.5e-16
Cw1 B VSS 2.25e-16
Rfloat0 net_3_1 0 1e15
.ends core
