Shunt 0.4 pF between 50 ohm ports, S-parameter bench
* first-order low-pass, S21 = 1 / (1 + j w tau) with tau = C Z0 / 2 = 10 ps
vport1 src1 0 dc 0 ac 1
rport1 src1 port1 50 noisy=0
vport2 src2 0 dc 0 ac 0
rport2 src2 port2 50 noisy=0

vthrough port1 port2 dc 0
cshunt port2 0 0.4p

.control
set num_threads=1
ac lin 591 0.5G 30G
wrdata sparam_port1.txt v(port1) v(port2)
alter vport1 ac=0
alter vport2 ac=1
ac lin 591 0.5G 30G
wrdata sparam_port2.txt v(port1) v(port2)
.endc

.end
