v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder-matched
current-reused pair} 480 220 0 0 0.2 0.2 {}
T {reference, start-up
and replicas} 600 680 0 0 0.2 0.2 {}
N 80 80 460 80 {lab=VDD}
N 460 80 760 80 {lab=VDD}
N 460 80 460 280 {lab=VDD}
N 760 80 760 480 {lab=VDD}
N 80 760 460 760 {lab=VSS}
N 460 760 760 760 {lab=VSS}
N 460 440 460 760 {lab=VSS}
N 760 640 760 760 {lab=VSS}
N 80 200 420 200 {lab=SRCP}
N 420 200 420 280 {lab=SRCP}
N 80 340 360 340 {lab=PAD}
N 80 380 360 380 {lab=GATE}
N 80 520 420 520 {lab=SRCN}
N 420 440 420 520 {lab=SRCN}
N 520 340 1080 340 {lab=X1}
N 520 380 600 380 {lab=VBN1}
N 600 380 600 560 {lab=VBN1}
N 600 560 680 560 {lab=VBN1}
N 840 520 1080 520 {lab=VBN2}
N 840 560 1080 560 {lab=VBT}
N 840 600 1080 600 {lab=EN}
N 390 440 390 480 {lab=VSSI}
N 80 480 390 480 {lab=VSSI}
C {ipin.sym} 80 340 0 0 {name=p1 lab=PAD}
C {ipin.sym} 80 380 0 0 {name=p2 lab=GATE}
C {iopin.sym} 80 520 0 1 {name=p3 lab=SRCN}
C {iopin.sym} 80 200 0 1 {name=p4 lab=SRCP}
C {opin.sym} 1080 340 0 0 {name=p5 lab=X1}
C {opin.sym} 1080 520 0 0 {name=p6 lab=VBN2}
C {opin.sym} 1080 560 0 0 {name=p7 lab=VBT}
C {ipin.sym} 1080 600 0 1 {name=p8 lab=EN}
C {iopin.sym} 80 80 0 1 {name=p9 lab=VDD}
C {iopin.sym} 80 760 0 1 {name=p10 lab=VSS}
C {iopin.sym} 80 480 0 1 {name=p12 lab=VSSI}
C {lab_wire.sym} 600 470 0 0 {name=p11 sig_type=std_logic lab=VBN1}
C {input_stage.sym} 440 360 0 0 {name=Xinput}
C {bias.sym} 760 560 0 0 {name=Xbias}
