6 dB pi pad, S-parameter bench
* two 50 ohm ports, port 1 driven first and port 2 second
vport1 src1 0 dc 0 ac 1
rport1 src1 port1 50 noisy=0
vport2 src2 0 dc 0 ac 0
rport2 src2 port2 50 noisy=0

rshunt1 port1 0 150.48
rseries port1 port2 37.35
rshunt2 port2 0 150.48

.temp 16.85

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
