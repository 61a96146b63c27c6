.subckt core A B G VSS
xpair A B G VSS pair
.ends
.subckt pair D1 D2 G S
XM1 D1 G S S sg13_lv_nmos w=4u l=0.13u ng=2 m=1 rfmode=1
XM2 D2 G S S sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XC1 D1 G cap_cmim w=2e-6 l=2e-6 m=1
.ends
