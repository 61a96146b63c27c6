.subckt core PAD GATE SRCN SRCP X1 VBN2 VBT EN VDD VSS
Xinput PAD GATE SRCN SRCP X1 VBN1 VDD VSS input_stage ; ladder-matched current-reused pair
Xbias EN VBN1 VBN2 VBT VDD VSS bias ; reference, start-up and replicas
.ends core
