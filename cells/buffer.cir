.subckt buffer IN OUT VBT VDD VSS
XCCG IN gate cap_cmim w=36.5u l=36.5u m=1 ; 2 pf coupling
XRG gate VDD VSS rppd w=0.5u l=77.5u m=1 b=0 ; 40 kohm from vdd, 80 ns

* follower, four units
XMF1 VDD gate source VSS sg13_lv_nmos w=34u l=0.13u ng=17 m=1 ; gm for -4.5 db into 50 ohm
XMF2 VDD gate source VSS sg13_lv_nmos w=34u l=0.13u ng=17 m=1 ; gm for -4.5 db into 50 ohm
XMF3 VDD gate source VSS sg13_lv_nmos w=34u l=0.13u ng=17 m=1 ; gm for -4.5 db into 50 ohm
XMF4 VDD gate source VSS sg13_lv_nmos w=34u l=0.13u ng=17 m=1 ; gm for -4.5 db into 50 ohm

* tail, mirrored from vbt
XMT1 source VBT VSS VSS sg13_lv_nmos w=10u l=0.26u ng=4 m=1 ; unit of 19, vdsat under 0.3 v at fast_hot
XMT2 source VBT VSS VSS sg13_lv_nmos w=10u l=0.26u ng=4 m=1 ; unit of 19, vdsat under 0.3 v at fast_hot
XMT3 source VBT VSS VSS sg13_lv_nmos w=10u l=0.26u ng=4 m=1 ; unit of 19, vdsat under 0.3 v at fast_hot
XMT4 source VBT VSS VSS sg13_lv_nmos w=10u l=0.26u ng=4 m=1 ; unit of 19, vdsat under 0.3 v at fast_hot
XMT5 source VBT VSS VSS sg13_lv_nmos w=10u l=0.26u ng=4 m=1 ; unit of 19, vdsat under 0.3 v at fast_hot
XMT6 source VBT VSS VSS sg13_lv_nmos w=10u l=0.26u ng=4 m=1 ; unit of 19, vdsat under 0.3 v at fast_hot
XMT7 source VBT VSS VSS sg13_lv_nmos w=10u l=0.26u ng=4 m=1 ; unit of 19, vdsat under 0.3 v at fast_hot
XMT8 source VBT VSS VSS sg13_lv_nmos w=10u l=0.26u ng=4 m=1 ; unit of 19, vdsat under 0.3 v at fast_hot
XMT9 source VBT VSS VSS sg13_lv_nmos w=10u l=0.26u ng=4 m=1 ; unit of 19, vdsat under 0.3 v at fast_hot
XMT10 source VBT VSS VSS sg13_lv_nmos w=10u l=0.26u ng=4 m=1 ; unit of 19, vdsat under 0.3 v at fast_hot
XMT11 source VBT VSS VSS sg13_lv_nmos w=10u l=0.26u ng=4 m=1 ; unit of 19, vdsat under 0.3 v at fast_hot
XMT12 source VBT VSS VSS sg13_lv_nmos w=10u l=0.26u ng=4 m=1 ; unit of 19, vdsat under 0.3 v at fast_hot
XMT13 source VBT VSS VSS sg13_lv_nmos w=10u l=0.26u ng=4 m=1 ; unit of 19, vdsat under 0.3 v at fast_hot
XMT14 source VBT VSS VSS sg13_lv_nmos w=10u l=0.26u ng=4 m=1 ; unit of 19, vdsat under 0.3 v at fast_hot
XMT15 source VBT VSS VSS sg13_lv_nmos w=10u l=0.26u ng=4 m=1 ; unit of 19, vdsat under 0.3 v at fast_hot
XMT16 source VBT VSS VSS sg13_lv_nmos w=10u l=0.26u ng=4 m=1 ; unit of 19, vdsat under 0.3 v at fast_hot
XMT17 source VBT VSS VSS sg13_lv_nmos w=10u l=0.26u ng=4 m=1 ; unit of 19, vdsat under 0.3 v at fast_hot
XMT18 source VBT VSS VSS sg13_lv_nmos w=10u l=0.26u ng=4 m=1 ; unit of 19, vdsat under 0.3 v at fast_hot
XMT19 source VBT VSS VSS sg13_lv_nmos w=10u l=0.26u ng=4 m=1 ; unit of 19, vdsat under 0.3 v at fast_hot
XCOUT source OUT cap_cmim w=57.7u l=57.7u m=1 ; 5 pf, no dc into the load

* wire load
XCW1 source VSS cparasitic c=15f ; follower source to cout
.ends buffer
