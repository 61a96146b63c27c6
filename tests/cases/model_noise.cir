Behavioural model of biora, noise bench
vsrc source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
n1 rfin out biora_model_card
rload out 0 50 noisy=0

.include model_card.inc

.temp 16.85

.control
pre_osdi biora.osdi
set num_threads=1
noise v(out) vsrc lin 151 3.1G 10.6G
setplot noise1
wrdata noise_onoise.txt onoise_spectrum
ac lin 151 3.1G 10.6G
wrdata noise_gain.txt v(out)
.endc

.end
