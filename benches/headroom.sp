biora saturation voltages of the stacked devices, needs device probes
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
save @n.xdut.xcore.xinput.xm1n1.nsg13_lv_nmos[vdss] @n.xdut.xstage2.xm2a1.nsg13_lv_nmos[vdss] @n.xdut.xstage2.xm2b1.nsg13_lv_nmos[vdss] @n.xdut.xbuffer.xmt1.nsg13_lv_nmos[vdss]
tran 10n 5u 0 20n
let last = length(time) - 1
let m1n = @n.xdut.xcore.xinput.xm1n1.nsg13_lv_nmos[vdss]
let m2a = @n.xdut.xstage2.xm2a1.nsg13_lv_nmos[vdss]
let m2b = @n.xdut.xstage2.xm2b1.nsg13_lv_nmos[vdss]
let tail = @n.xdut.xbuffer.xmt1.nsg13_lv_nmos[vdss]
let vdsat_m1n_v = m1n[last]
let vdsat_m2a_v = m2a[last]
let vdsat_m2b_v = m2b[last]
let vdsat_tail_v = tail[last]
let vdsat_max_v = vdsat_m1n_v
if vdsat_m2a_v > vdsat_max_v
  let vdsat_max_v = vdsat_m2a_v
end
if vdsat_m2b_v > vdsat_max_v
  let vdsat_max_v = vdsat_m2b_v
end
if vdsat_tail_v > vdsat_max_v
  let vdsat_max_v = vdsat_tail_v
end
print vdsat_m1n_v vdsat_m2a_v vdsat_m2b_v vdsat_tail_v vdsat_max_v
.endc
.end
