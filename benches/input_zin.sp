input stage alone, impedance into the series branch
.include spice/biora.spice

* core with its source coils, x1 loaded by stage 2 and the buffer
xcore 0 gate srcn srcp x1 vbn2 vbt vdd vdd 0 0 core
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

* series c and l of the branch from its reactance at 3.1 and 6.85 ghz
let reactance = imag(zin)
let omega = 2*pi*real(frequency)
let x_low = reactance[0]/omega[0]
let x_mid = reactance[75]/omega[75]
let elastance = (x_low - x_mid)/(1/omega[75]^2 - 1/omega[0]^2)
let c_in_pf = 1e12/elastance
let l_series_nh = (x_mid + elastance/omega[75]^2)*1e9
print real_min_ohm real_max_ohm real_3g1_ohm real_6g85_ohm real_10g6_ohm c_in_pf l_series_nh
.endc
.end
