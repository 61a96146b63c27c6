biora bias point, power, block currents, stack voltages and supply rejection of the input-stage current
.include spice/biora.spice

xdut port1 port2 en pad_vdd pad_vss pad_vddi pad_vssi biora

* bond wire and pad on every supply and ground pin
xwire_vdd pad_vdd vdd package l={l_supply_wire} r={r_supply_wire}
xwire_vddi pad_vddi vdd package l={l_supply_wire} r={r_supply_wire}
xwire_vss pad_vss 0 package l={l_ground_wire} r={r_ground_wire}
xwire_vssi pad_vssi 0 package l={l_ground_wire} r={r_ground_wire}

vdd vdd 0 pwl(0 0 1u {vdd})
ren vdd en 1k
r1 port1 0 50
cpad1 port1 0 50f
r2 port2 0 50
cpad2 port2 0 50f

.control
save vdd vdd#branch l.xdut.xls.l1#branch v.xdut.vbias#branch v.xdut.vstage2#branch v.xdut.vbuffer#branch xdut.x1 xdut.srcn xdut.x2 xdut.xstage2.drain_a xdut.xstage2.source_b xdut.xbuffer.source
tran 10n 5u 0 20n

let last = length(time) - 1
if time[last] < 4.999u
  echo "error: the transient stopped early"
  quit 1
end
let supply = -vdd#branch
let power_mw = supply[last]*vdd[last]*1000
let input = l.xdut.xls.l1#branch
let input_current_ua = input[last]*1e6

* block currents, ls for the input stage and a zero-volt supply probe for
* each other block
let bias = v.xdut.vbias#branch
let stage2 = v.xdut.vstage2#branch
let buffer = v.xdut.vbuffer#branch
let bias_current_ma = bias[last]*1000
let input_stage_current_ma = input[last]*1000
let stage2_current_ma = stage2[last]*1000
let buffer_current_ma = buffer[last]*1000
print bias_current_ma input_stage_current_ma stage2_current_ma buffer_current_ma

let m1n = v(xdut.x1) - v(xdut.srcn)
let m2a = v(xdut.xstage2.drain_a)
let m2b = v(xdut.x2) - v(xdut.xstage2.source_b)
let tail = v(xdut.xbuffer.source)
let vds_m1n_v = m1n[last]
let vds_m2a_v = m2a[last]
let vds_m2b_v = m2b[last]
let vds_tail_v = tail[last]
let vds_min_v = vds_m1n_v
if vds_m2a_v < vds_min_v
  let vds_min_v = vds_m2a_v
end
if vds_m2b_v < vds_min_v
  let vds_min_v = vds_m2b_v
end
if vds_tail_v < vds_min_v
  let vds_min_v = vds_tail_v
end
print power_mw input_current_ua vds_m1n_v vds_m2a_v vds_m2b_v vds_tail_v vds_min_v

* input-stage current at both ends of the supply range, same process and temperature
alterparam vdd=1.08
reset
save l.xdut.xls.l1#branch
tran 10n 4u 0 20n
let last = length(time) - 1
if time[last] < 3.999u
  echo "error: the transient at 1.08 v stopped early"
  quit 1
end
let input = l.xdut.xls.l1#branch
let input_low_ua = input[last]*1e6
alterparam vdd=1.32
reset
save l.xdut.xls.l1#branch
tran 10n 4u 0 20n
let last = length(time) - 1
if time[last] < 3.999u
  echo "error: the transient at 1.32 v stopped early"
  quit 1
end
let input = l.xdut.xls.l1#branch
let input_high_ua = input[last]*1e6
let input_low_ua = tran2.input_low_ua
let supply_change_pct = abs(input_high_ua/input_low_ua - 1)*100
print input_low_ua input_high_ua supply_change_pct
.endc
.end
