Cubic two-port y = 10 x - 4216.5 x^3 behind a matched input, two-tone bench
* intercept at -15 dBm available per tone, tones at -45 and -35 dBm
v1 source1 tone dc 0 sin(0 3.5566m 6.8g)
v2 tone 0 dc 0 sin(0 3.5566m 6.9g)
r1 source1 port1 50 noisy=0
rin port1 0 50 noisy=0

bcubic port2 0 v = 10 * v(port1) - 4216.5 * v(port1) * v(port1) * v(port1)
r2 port2 0 50 noisy=0

.control
set num_threads=1
save v(source1) v(port2)
tran 2p 13n 3n 2p
linearize v(source1) v(port2)
wrdata twotone_low.txt v(source1) v(port2)

alter @v1[sin] = [ 0 11.247m 6.8g ]
alter @v2[sin] = [ 0 11.247m 6.9g ]
tran 2p 13n 3n 2p
linearize v(source1) v(port2)
wrdata twotone_high.txt v(source1) v(port2)
.endc

.end
