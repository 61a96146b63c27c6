input stage alone, noise figure to x1 with stage 2 as its load
.include spice/biora.spice

xcore port1 gate srcn srcp x1 vbn2 vbt vdd vdd 0 0 core
xlp port1 0 coil l={l_shunt}
xlg port1 gate coil l={l_gate}
xls srcn 0 coil l={l_source_n}
xlsp srcp vdd coil l={l_source_p}
xstage2 x1 x2 vbn2 vdd 0 stage2
xbuffer x2 out vbt vdd 0 buffer
rload out 0 50 noisy=0

vdd vdd 0 {vdd}
v1 source1 0 dc 0 ac 1
r1 source1 port1 50 noisy=0
cpad1 port1 0 50f

.control
op
noise v(x1) v1 lin 151 3.1G 10.6G
setplot previous
wrdata noise_onoise.txt onoise_spectrum
ac lin 151 3.1G 10.6G
wrdata noise_gain.txt v(x1)
.endc
.end
