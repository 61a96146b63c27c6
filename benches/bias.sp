biora bias point, power and stack voltages
.include build/netlists/core.top.spice
.include spice/biora.spice

xdut port1 port2 en vdd 0 biora

vdd vdd 0 pwl(0 0 1u {vdd})
ren vdd en 1k
r1 port1 0 50
cpad1 port1 0 50f
r2 port2 0 50
cpad2 port2 0 50f

.control
save vdd vdd#branch l.xdut.xls.l1#branch xdut.x1 xdut.srcn xdut.x2 xdut.xstage2.drain_a xdut.xstage2.source_b xdut.xbuffer.source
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
.endc
.end
