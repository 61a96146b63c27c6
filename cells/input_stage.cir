.subckt input_stage PAD GATE SRCN SRCP X1 VBN1 VDD VSS
* input nmos, eight units
XM1N1 X1 GN SRCN VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; unit of 8, replica matching
XM1N2 X1 GN SRCN VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; unit of 8, replica matching
XM1N3 X1 GN SRCN VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; unit of 8, replica matching
XM1N4 X1 GN SRCN VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; unit of 8, replica matching
XM1N5 X1 GN SRCN VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; unit of 8, replica matching
XM1N6 X1 GN SRCN VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; unit of 8, replica matching
XM1N7 X1 GN SRCN VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; unit of 8, replica matching
XM1N8 X1 GN SRCN VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; unit of 8, replica matching

* input pmos, shares the nmos current
XM1P1 X1 GP SRCP SRCP sg13_lv_pmos w=50u l=0.13u ng=25 m=1 ; gm near the nmos, low vsg for m1n headroom
XM1P2 X1 GP SRCP SRCP sg13_lv_pmos w=50u l=0.13u ng=25 m=1 ; gm near the nmos, low vsg for m1n headroom
XM1P3 X1 GP SRCP SRCP sg13_lv_pmos w=50u l=0.13u ng=25 m=1 ; gm near the nmos, low vsg for m1n headroom
XM1P4 X1 GP SRCP SRCP sg13_lv_pmos w=50u l=0.13u ng=25 m=1 ; gm near the nmos, low vsg for m1n headroom

* gate coupling and bias
XCCN GATE GN cap_cmim w=44.7u l=44.7u m=1 ; 3 pf, well above the gate capacitance
XCCP GATE GP cap_cmim w=44.7u l=44.7u m=1 ; 3 pf, well above the gate capacitance
XRGN GN VBN1 VSS rppd w=0.5u l=58.1u m=1 b=0 ; 30 kohm, 90 ns with the coupling cap
XRGP GP X1 VSS rppd w=0.5u l=58.1u m=1 b=0 ; 30 kohm, m1p a diode at dc

* ladder shunt capacitor
XCP PAD VSS cap_cmim w=4.02u l=4.02u m=1 ; 24 ff, with pad and coil capacitance it sets the shunt resonance

* wire load
XCW1 PAD VSS cparasitic c=15f ; pad to ladder
XCW2 GATE VSS cparasitic c=15f ; gate bus to both coupling caps
XCW3 X1 VSS cparasitic c=20f ; drain bus to stage 2
.ends input_stage
