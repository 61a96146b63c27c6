biora s-parameters, port 1 then port 2 driven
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

* 50 ohm ports with pad capacitance
v1 source1 0 dc 0 ac 1
r1 source1 port1 50 noisy=0
cpad1 port1 0 50f
v2 source2 0 dc 0 ac 0
r2 source2 port2 50 noisy=0
cpad2 port2 0 50f

.control
op
let supply_ma = -i(vdd)*1000
print supply_ma
if supply_ma < 5
  echo "error: the bias did not start in the operating point"
  quit 1
end

ac lin 591 0.5G 30G
wrdata sparam_port1.txt v(port1) v(port2)
alter v1 ac=0
alter v2 ac=1
ac lin 591 0.5G 30G
wrdata sparam_port2.txt v(port1) v(port2)
.endc
.end
