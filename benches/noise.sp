biora noise figure, noiseless 50 ohm source and load
.include spice/biora.spice

xdut port1 port2 en pad_vdd pad_vss pad_vddi pad_vssi biora

* bond wire and pad on every supply and ground pin
xwire_vdd pad_vdd vdd package l={l_supply_wire} r={r_supply_wire}
xwire_vddi pad_vddi vdd package l={l_supply_wire} r={r_supply_wire}
xwire_vss pad_vss 0 package l={l_ground_wire} r={r_ground_wire}
xwire_vssi pad_vssi 0 package l={l_ground_wire} r={r_ground_wire}

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k

v1 source1 0 dc 0 ac 1
r1 source1 port1 50 noisy=0
cpad1 port1 0 50f
r2 port2 0 50 noisy=0
cpad2 port2 0 50f

.control
op
let supply_ma = -i(vdd)*1000
print supply_ma
if supply_ma < 5
  echo "error: the bias did not start in the operating point"
  quit 1
end

noise v(port2) v1 lin 151 3.1G 10.6G
setplot previous
wrdata noise_onoise.txt onoise_spectrum
ac lin 151 3.1G 10.6G
wrdata noise_gain.txt v(port2)
.endc
.end
