Behavioural model of biora, two-tone bench
* tones at -35 and -25 dBm available
v1 source1 tone dc 0 sin(0 11.247m 6.8g)
v2 tone 0 dc 0 sin(0 11.247m 6.9g)
r1 source1 rfin 50 noisy=0
n1 rfin port2 biora_model_card
r2 port2 0 50 noisy=0

.include model_card.inc

.control
pre_osdi biora.osdi
set num_threads=1
save v(source1) v(port2)
tran 2p 13n 3n 2p
linearize v(source1) v(port2)
wrdata twotone_low.txt v(source1) v(port2)

alter @v1[sin] = [ 0 35.566m 6.8g ]
alter @v2[sin] = [ 0 35.566m 6.9g ]
tran 2p 13n 3n 2p
linearize v(source1) v(port2)
wrdata twotone_high.txt v(source1) v(port2)
.endc

.end
