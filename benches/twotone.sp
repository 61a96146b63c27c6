biora two-tone intermodulation, 6.80 and 6.90 GHz tones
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

* two tones in series behind one 50 ohm port, -45 dBm available each
v1 source1 tone dc 0 sin(0 3.5566m 6.8g)
v2 tone 0 dc 0 sin(0 3.5566m 6.9g)
r1 source1 port1 50 noisy=0
cpad1 port1 0 50f
r2 port2 0 50 noisy=0
cpad2 port2 0 50f

.control
set num_threads=1
op
let supply_ma = -i(vdd)*1000
print supply_ma
if supply_ma < 5
  echo "error: the bias did not start in the operating point"
  quit 1
end

* 3 ns settling, then 10 ns, which is 68 and 69 periods of the tones and
* 67 and 70 of the products at 6.70 and 7.00 GHz
save v(source1) v(port2)
tran 2p 13n 3n 2p
linearize v(source1) v(port2)
wrdata twotone_low.txt v(source1) v(port2)

* -35 dBm each, where the gain at tt has dropped by 0.3 dB (2.5 dB at -25 dBm).
* The products at -45 dBm lie some 75 dB above the numerical floor of the run.
alter @v1[sin] = [ 0 11.247m 6.8g ]
alter @v2[sin] = [ 0 11.247m 6.9g ]
tran 2p 13n 3n 2p
linearize v(source1) v(port2)
wrdata twotone_high.txt v(source1) v(port2)
.endc
.end
