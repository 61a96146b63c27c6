* parent of sample_stage, to check the instance pin order

.subckt sample_top rf_in rf_out VDD VSS
XR3 VDD bias VSS rppd w=1u l=20u m=1 b=0 ; bias divider, upper leg
XR4 bias VSS VSS rppd w=1u l=10u m=1 b=0 ; bias divider, lower leg
X1 rf_in rf_out bias VDD VSS sample_stage ; the stage under test
.ends sample_top
