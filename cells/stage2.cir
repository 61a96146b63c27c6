.subckt stage2 IN OUT VBN2 VDD VSS
* first stage load, peaked
XCL IN load_top cap_cmim w=51.6u l=51.6u m=1 ; 4 pf dc block, short across the band
XRL load_top load_coil VSS rppd w=2u l=1.11u m=1 b=0 ; sets the first stage gain
XLX load_coil VSS coil l=2.92n ; lifts the load toward 10.6 ghz

* common-source device
XCCA IN gate_a cap_cmim w=36.5u l=36.5u m=1 ; 2 pf coupling
XRGA gate_a VBN2 VSS rppd w=0.5u l=77.5u m=1 b=0 ; 40 kohm, 80 ns with the coupling cap
XM2A1 drain_a gate_a VSS VSS sg13_lv_nmos w=30u l=0.13u ng=15 m=1 ; unit of 4, low vdsat for the stack
XM2A2 drain_a gate_a VSS VSS sg13_lv_nmos w=30u l=0.13u ng=15 m=1 ; unit of 4, low vdsat for the stack
XM2A3 drain_a gate_a VSS VSS sg13_lv_nmos w=30u l=0.13u ng=15 m=1 ; unit of 4, low vdsat for the stack
XM2A4 drain_a gate_a VSS VSS sg13_lv_nmos w=30u l=0.13u ng=15 m=1 ; unit of 4, low vdsat for the stack

* choke and bypass share the current
XLCH drain_a source_b coil l=6.07n ; rf choke, dc path to m2b
XCB source_b VSS cap_cmim w=57.7u l=57.7u m=1 ; 5 pf, m2b source at ac ground

* series interstage
XLINT drain_a interstage coil l=1.57n ; resonates near the upper band edge
XCINT interstage gate_b cap_cmim w=24.5u l=24.5u m=1 ; with lint and m2b cgs
XRGB gate_b VDD VSS rppd w=0.5u l=77.5u m=1 b=0 ; 40 kohm from vdd

* common-gate stacked device
XM2B1 OUT gate_b source_b VSS sg13_lv_nmos w=24u l=0.13u ng=12 m=1 ; low vgs leaves m2a headroom
XM2B2 OUT gate_b source_b VSS sg13_lv_nmos w=24u l=0.13u ng=12 m=1 ; low vgs leaves m2a headroom
XM2B3 OUT gate_b source_b VSS sg13_lv_nmos w=24u l=0.13u ng=12 m=1 ; low vgs leaves m2a headroom
XM2B4 OUT gate_b source_b VSS sg13_lv_nmos w=24u l=0.13u ng=12 m=1 ; low vgs leaves m2a headroom

* shunt-peaked load
XRPK OUT peak VSS rppd w=10u l=0.712u m=1 b=0 ; low drop, sized at fast_hot
XLPK peak VDD coil l=1.33n ; shunt peaking

* wire load
XCW1 drain_a VSS cparasitic c=15f ; m2a drain to choke and lint
XCW2 gate_b VSS cparasitic c=10f ; cint to m2b
XCW3 OUT VSS cparasitic c=15f ; output node to buffer
.ends stage2
