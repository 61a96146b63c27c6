6 dB pi pad, noise bench
vsrc src 0 dc 0 ac 1
rsrc src in 50 noisy=0

rshunt1 in 0 150.48
rseries in out 37.35
rshunt2 out 0 150.48

rload out 0 50 noisy=0

.temp 16.85

.control
set num_threads=1
noise v(out) vsrc lin 151 3.1G 10.6G
setplot noise1
wrdata noise_onoise.txt onoise_spectrum
ac lin 151 3.1G 10.6G
wrdata noise_gain.txt v(out)
.endc

.end
