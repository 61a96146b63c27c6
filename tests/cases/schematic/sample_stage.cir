* cascode stage with one element of every kind the schematic generator supports

.subckt sample_stage in out vbias VDD VSS
XM1 mid gate src VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; input device, 2 um fingers for low gate resistance
XM2 out vbias mid VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; cascode at half the input width
XM3 out load VDD VDD sg13_lv_pmos w=4u l=0.26u ng=2 m=1 ; active load, long channel for output resistance
XC1 in gate cap_cmim w=10u l=10u m=1 ; 150 fF input coupling
XR1 vbias gate VSS rppd w=1u l=10u m=1 b=0 ; 2.6 kohm gate bias feed
XL1 src VSS coil l=1n ; source degeneration
* wire load of the output route
XCw out VSS cparasitic c=20f ; output wire load
XR2 load VSS VSS rppd w=0.5u l=4u m=1 b=1 ; bent resistor, tests the b parameter
.ends sample_stage
