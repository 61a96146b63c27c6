input stage alone, impedance into the series branch
.include build/netlists/core.top.spice
.include spice/biora.spice

* core with its source coils, x1 loaded by stage 2 and the buffer
xcore 0 gate srcn srcp x1 vbn2 vbt vdd vdd 0 core
xls srcn 0 coil l={l_source_n}
xlsp srcp vdd coil l={l_source_p}
xstage2 x1 x2 vbn2 vdd 0 stage2
xbuffer x2 out vbt vdd 0 buffer
rload out 0 50

vdd vdd 0 {vdd}
itest 0 gate dc 0 ac 1

.control
op
ac lin 151 3.1G 10.6G
let zin = v(gate)
let real_part = real(zin)
let real_min_ohm = vecmin(real_part)
let real_max_ohm = vecmax(real_part)
let real_3g1_ohm = real_part[0]
let real_6g85_ohm = real_part[75]
let real_10g6_ohm = real_part[150]
print real_min_ohm real_max_ohm real_3g1_ohm real_6g85_ohm real_10g6_ohm
.endc
.end
