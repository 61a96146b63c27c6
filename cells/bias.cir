.subckt bias EN VBN1 VBN2 VBT VDD VSS
* enable inverter
XMINVP enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; drives gate loads only
XMINVN enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; drives gate loads only
XMBUFP enbuf enb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; second stage, keeps en a single load
XMBUFN enbuf enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; second stage, keeps en a single load

* beta multiplier
XMP1 ngate pgate VDD VDD sg13_lv_pmos w=14u l=1.75u ng=2 m=1 ; unit, 24.5 um2 at gm/id 5
XMP2 pgate pgate VDD VDD sg13_lv_pmos w=14u l=1.75u ng=2 m=1 ; unit, 24.5 um2 at gm/id 5
XMN1 ngate ngate VSS VSS sg13_lv_nmos w=27u l=3u ng=3 m=1 ; unit, 81 um2 for offset
XMN2A pgate ngate degen VSS sg13_lv_nmos w=27u l=3u ng=3 m=1 ; one of the four k units
XMN2B pgate ngate degen VSS sg13_lv_nmos w=27u l=3u ng=3 m=1 ; one of the four k units
XMN2C pgate ngate degen VSS sg13_lv_nmos w=27u l=3u ng=3 m=1 ; one of the four k units
XMN2D pgate ngate degen VSS sg13_lv_nmos w=27u l=3u ng=3 m=1 ; one of the four k units
XRREF degen VSS VSS rppd w=3u l=21u m=1 b=0 ; about 0.1 v drop, 63 um2

* start-up
XMSTART pgate start VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1 ; pulls pgate down fast
XMSENSE start ngate VSS VSS sg13_lv_nmos w=3u l=3u ng=1 m=1 ; 1/9 of unit, outruns pull-up
XMSPULL start enb VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1 m=1 ; weak, under 1 ua
XMSOFF start enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; holds start-up off

* disable
XMOFFP pgate enbuf VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; stops mirror leakage
XMOFFN ngate enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; leakage only when off
XMOFF1 VBN1 enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; leakage only when off
XMOFF2 VBN2 enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; leakage only when off
XMOFFT VBT enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; leakage only when off

* input stage replica
XMP3A VBN1 pgate VDD VDD sg13_lv_pmos w=70u l=1.75u ng=10 m=1 ; 5 units each, 6 ma in m1n
XMP3B VBN1 pgate VDD VDD sg13_lv_pmos w=70u l=1.75u ng=10 m=1 ; 5 units each, 6 ma in m1n
XMP3C VBN1 pgate VDD VDD sg13_lv_pmos w=70u l=1.75u ng=10 m=1 ; 5 units each, 6 ma in m1n
XMP3D VBN1 pgate VDD VDD sg13_lv_pmos w=70u l=1.75u ng=10 m=1 ; 5 units each, 6 ma in m1n
XMR1A VBN1 VBN1 repsrc VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 ; m1n density, 2 um fingers
XMR1B VBN1 VBN1 repsrc VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 ; m1n density, 2 um fingers
XMR1C VBN1 VBN1 repsrc VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 ; m1n density, 2 um fingers
XMR1D VBN1 VBN1 repsrc VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 ; m1n density, 2 um fingers
XMR1E VBN1 VBN1 repsrc VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 ; m1n density, 2 um fingers
XRREP repsrc VSS VSS rppd w=10u l=0.7u m=1 b=0 ; coil 4 ohm scaled by 128/20

* stage 2 replica
XMP4 VBN2 pgate VDD VDD sg13_lv_pmos w=61.2u l=1.75u ng=9 m=1 ; trimmed for 3 ma in m2a
XMR2A VBN2 VBN2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; m2a density, 2 um fingers
XMR2B VBN2 VBN2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; m2a density, 2 um fingers
XMR2C VBN2 VBN2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; m2a density, 2 um fingers
XMR2D VBN2 VBN2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; m2a density, 2 um fingers

* buffer tail reference
XMP5 VBT pgate VDD VDD sg13_lv_pmos w=16u l=1.75u ng=2 m=1 ; trimmed for 4.5 ma in tail
XMR3 VBT VBT VSS VSS sg13_lv_nmos w=2.5u l=0.26u ng=1 m=1 ; one tail finger, 1/76 of the tail
XCT VBT VSS cap_cmim w=36u l=36u m=1 ; 2 pf, tail gates quiet at rf

* wire load
XCW1 pgate VSS cparasitic c=100f ; long run over pmos bank
XCW2 ngate VSS cparasitic c=50f ; reference core
XCW3 VBN1 VSS cparasitic c=50f ; route to input stage
XCW4 VBN2 VSS cparasitic c=20f ; route to stage 2
XCW5 VBT VSS cparasitic c=20f ; route to buffer
.ends bias
