biora core input-stage current with its source coils
.include build/netlists/core.spice
.include spice/coil.spice
.include spice/biora.spice

* gate coil and shunt coil as in biora, which take the gate to vss at dc
xdut pad gate srcn srcp x1 vbn2 vbt en vdd 0 0 core
xlp pad 0 coil l={l_shunt}
xlg pad gate coil l={l_gate}
xls srcn 0 coil l={l_source_n}
xlsp srcp vdd coil l={l_source_p}

* supply ramps from 0 v, en follows it through 1 kohm
vdd vdd 0 pwl(0 0 1u {vdd})
ren vdd en 1k

.control
save vdd l.xls.l1#branch
tran 10n 5u 0 20n

let last = length(time) - 1
if time[last] < 4.999u
  echo "error: the transient stopped early"
  quit 1
end
let input = l.xls.l1#branch
let input_current_ma = input[last]*1000
print input_current_ma
.endc
.end
