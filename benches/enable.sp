biora bias settling after enable rises
.include spice/biora.spice

xdut port1 port2 en pad_vdd pad_vss pad_vddi pad_vssi biora

* bond wire and pad on every supply and ground pin
xwire_vdd pad_vdd vdd package l={l_supply_wire} r={r_supply_wire}
xwire_vddi pad_vddi vdd package l={l_supply_wire} r={r_supply_wire}
xwire_vss pad_vss 0 package l={l_ground_wire} r={r_ground_wire}
xwire_vssi pad_vssi 0 package l={l_ground_wire} r={r_ground_wire}

* supply ramps from 0 v with en low, en rises at 1 us through 1 kohm
vdd vdd 0 pwl(0 0 0.5u {vdd})
ven enable 0 pwl(0 0 1u 0 1.001u {vdd})
ren enable en 1k
r1 port1 0 50
cpad1 port1 0 50f
r2 port2 0 50
cpad2 port2 0 50f

.control
save vdd#branch l.xdut.xls.l1#branch
tran 5n 6u 0 10n

let stop_time = 6u
let reference_time = 1u
let input_design = 5.9m
let supply = -vdd#branch
let input = l.xdut.xls.l1#branch
let last = length(time) - 1
let supply_final = supply[last]
let input_final = input[last]
let supply_out = abs(supply - supply_final) gt 0.01*abs(supply_final)
let input_out = abs(input - input_final) gt 0.01*abs(input_final)
let either_out = (supply_out + input_out) gt 0
* 10 ns steps, so the figure is rounded up to 0.01 us
let settle_us = ceil((vecmax(time*either_out) - reference_time)*1e8)/100
if settle_us < 0
  let settle_us = 0
end
print input_final supply_final
if time[last] < stop_time*0.999
  echo "error: the transient stopped early"
else
  if input_final < input_design/2
    echo "input-stage current below half its design value, no settling time"
  else
    print settle_us
  end
end

* currents on a 10 ns grid for the datasheet, written after the figures
* because the new plot becomes the current one
set transient = $curplot
setplot new
compose time start=0 stop=6u lin=601
setscale time
let supply = interpolate({$transient}.supply)
let input = interpolate({$transient}.input)
wrdata enable_currents.txt supply input
.endc
.end
