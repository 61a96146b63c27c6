biora stability over the bond wires, port 1 then port 2 driven in each case
.include spice/biora.spice

.param l_supply_case = {l_supply_wire}
.param l_vss_case = {l_ground_wire}
.param l_vssi_case = {l_ground_wire}

xdut port1 port2 en pad_vdd pad_vss pad_vddi pad_vssi biora

* vdd and vddi wires swept together, each ground wire alone
xwire_vdd pad_vdd vdd package l={l_supply_case} r={r_supply_wire}
xwire_vddi pad_vddi vdd package l={l_supply_case} r={r_supply_wire}
xwire_vss pad_vss 0 package l={l_vss_case} r={r_ground_wire}
xwire_vssi pad_vssi 0 package l={l_vssi_case} r={r_ground_wire}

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
set num_threads=1

* each case is named by its wires, as rfmeasure stability expects: the
* supply wires, then the one ground wire moved from its nominal
foreach supply 0.5n 2n
  foreach ground vss vssi
    foreach wire 0 0.5n
      alterparam l_supply_case=$supply
      alterparam l_vss_case={l_ground_wire}
      alterparam l_vssi_case={l_ground_wire}
      alterparam l_{$ground}_case=$wire
      reset

      op
      let supply_ma = -i(vdd)*1000
      if supply_ma < 5
        echo "error: the bias did not start in case supply{$supply}_{$ground}{$wire}"
        quit 1
      end

      alter v1 ac=1
      alter v2 ac=0
      ac lin 591 0.5G 30G
      wrdata stability_supply{$supply}_{$ground}{$wire}_port1.txt v(port1) v(port2)
      alter v1 ac=0
      alter v2 ac=1
      ac lin 591 0.5G 30G
      wrdata stability_supply{$supply}_{$ground}{$wire}_port2.txt v(port1) v(port2)
    end
  end
end
.endc
.end
