Unequal pi with a forward transconductance, S-parameter bench
* neither symmetric nor reciprocal: y21 = y12 + 40 mS
vport1 src1 0 dc 0 ac 1
rport1 src1 port1 50 noisy=0
vport2 src2 0 dc 0 ac 0
rport2 src2 port2 50 noisy=0

rshunt1 port1 0 100
rseries port1 port2 1000
rshunt2 port2 0 200
gforward port2 0 port1 0 40m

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
