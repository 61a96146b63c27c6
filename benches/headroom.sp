biora saturation voltages of the stacked devices, run by headroom.py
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
set num_threads=1
save vdd
tran 10n 5u 0 20n

* the units are vector instances (xm2a[1] and so on), and the first bracket
* of a name ends the device in @device[parameter], so show reports vdss at
* the last time point and sed takes the value from its report. M1N_FINGER is
* one finger of m1n in the extracted core, filled in by headroom.py.
show n.xdut.xcore.M1N_FINGER.nsg13_lv_nmos : vdss > vdss_m1n.txt
show n.xdut.xstage2.xm2a[1].nsg13_lv_nmos : vdss > vdss_m2a.txt
show n.xdut.xstage2.xm2b[1].nsg13_lv_nmos : vdss > vdss_m2b.txt
show n.xdut.xbuffer.xmt[1].nsg13_lv_nmos : vdss > vdss_tail.txt
let vdsat_m1n_v = `sed -n 's/^ *vdss  *//p' vdss_m1n.txt`
let vdsat_m2a_v = `sed -n 's/^ *vdss  *//p' vdss_m2a.txt`
let vdsat_m2b_v = `sed -n 's/^ *vdss  *//p' vdss_m2b.txt`
let vdsat_tail_v = `sed -n 's/^ *vdss  *//p' vdss_tail.txt`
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
