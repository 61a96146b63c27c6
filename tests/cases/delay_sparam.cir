Lossless 50 ohm line of 100 ps, S-parameter bench
vport1 src1 0 dc 0 ac 1
rport1 src1 port1 50 noisy=0
vport2 src2 0 dc 0 ac 0
rport2 src2 port2 50 noisy=0

tline port1 0 port2 0 z0=50 td=100p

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
