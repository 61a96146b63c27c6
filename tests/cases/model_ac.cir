Behavioural model of biora between 50 ohm ports, S21
vsrc source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
n1 rfin rfout biora_model_card
rload rfout 0 50 noisy=0

.include model_card.inc

.control
pre_osdi biora.osdi
set num_threads=1
ac lin 391 0.5G 20G
wrdata model_ac.txt v(rfin) v(rfout)
.endc

.end
