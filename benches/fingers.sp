biora finger width of one unit of each signal device at its own bias, tt
.lib cornerMOSlv.lib mos_tt

* unit width, drain current per width (uA/um), vds and source-bulk voltage of
* each device, from an op of the whole amplifier at tt in the deck that
* signoff sim signoff/biora.toml sparam --corner tt --schematic writes. M1p
* has its bulk on its source.
.param w_m1n=16u density_m1n=50.61 vds_m1n=0.44 vsb_m1n=0.03
.param w_m1p=50u density_m1p=32.39 vds_m1p=-0.71
.param w_m2a=32u density_m2a=23.17 vds_m2a=0.41 vsb_m2a=0
.param w_m2b=21.4u density_m2b=28.97 vds_m2b=0.62 vsb_m2b=0.51
.param w_mf=24.8u density_mf=19.00 vds_mf=0.64 vsb_mf=0.55

.param finger=4u
.param fingers_m1n={max(1, nint(w_m1n/finger))}
.param fingers_m1p={max(1, nint(w_m1p/finger))}
.param fingers_m2a={max(1, nint(w_m2a/finger))}
.param fingers_m2b={max(1, nint(w_m2b/finger))}
.param fingers_mf={max(1, nint(w_mf/finger))}
.csparam fingers_m1n={fingers_m1n} fingers_m1p={fingers_m1p} fingers_m2a={fingers_m2a}
.csparam fingers_m2b={fingers_m2b} fingers_mf={fingers_mf}
.csparam w_m1n={w_m1n} w_m1p={w_m1p} w_m2a={w_m2a} w_m2b={w_m2b} w_mf={w_mf}

* the drain current is balanced against the wanted one at node servo, which
* sets the gate and is held still at the test frequencies by its 1 F. Newton
* finds a false solution from zero, so servo starts near the bias.
.subckt nunit ref w=1u fingers=1 current=1m vds=0.5 vsb=0 gate_ac=0 drain_ac=0
xm drain gate source ref sg13_lv_nmos w={w} l=0.13u ng={fingers} rfmode=1
vs source ref {vsb}
vd drain ref dc {vsb + vds} ac {drain_ac}
vg gate servo dc 0 ac {gate_ac}
isupply ref servo {current}
fdrain ref servo vd 1
cservo servo ref 1
rservo servo ref 1e12
vtarget target ref {current}
.nodeset v(servo)={vsb + 0.7}
.ends

.subckt punit ref w=1u fingers=1 current=1m vds=-0.5 gate_ac=0 drain_ac=0
xm drain gate ref ref sg13_lv_pmos w={w} l=0.13u ng={fingers} rfmode=1
vd drain ref dc {vds} ac {drain_ac}
vg gate servo dc 0 ac {gate_ac}
isupply servo ref {current}
fdrain ref servo vd 1
cservo servo ref 1
rservo servo ref 1e12
vtarget target ref {current}
.nodeset v(servo)=-0.7
.ends

* each unit twice, driven at the gate and at the drain
xm1n_gate 0 nunit w={w_m1n} fingers={fingers_m1n} current={density_m1n*w_m1n} vds={vds_m1n} vsb={vsb_m1n} gate_ac=1
xm1n_drain 0 nunit w={w_m1n} fingers={fingers_m1n} current={density_m1n*w_m1n} vds={vds_m1n} vsb={vsb_m1n} drain_ac=1
xm1p_gate 0 punit w={w_m1p} fingers={fingers_m1p} current={density_m1p*w_m1p} vds={vds_m1p} gate_ac=1
xm1p_drain 0 punit w={w_m1p} fingers={fingers_m1p} current={density_m1p*w_m1p} vds={vds_m1p} drain_ac=1
xm2a_gate 0 nunit w={w_m2a} fingers={fingers_m2a} current={density_m2a*w_m2a} vds={vds_m2a} vsb={vsb_m2a} gate_ac=1
xm2a_drain 0 nunit w={w_m2a} fingers={fingers_m2a} current={density_m2a*w_m2a} vds={vds_m2a} vsb={vsb_m2a} drain_ac=1
xm2b_gate 0 nunit w={w_m2b} fingers={fingers_m2b} current={density_m2b*w_m2b} vds={vds_m2b} vsb={vsb_m2b} gate_ac=1
xm2b_drain 0 nunit w={w_m2b} fingers={fingers_m2b} current={density_m2b*w_m2b} vds={vds_m2b} vsb={vsb_m2b} drain_ac=1
xmf_gate 0 nunit w={w_mf} fingers={fingers_mf} current={density_mf*w_mf} vds={vds_mf} vsb={vsb_mf} gate_ac=1
xmf_drain 0 nunit w={w_mf} fingers={fingers_mf} current={density_mf*w_mf} vds={vds_mf} vsb={vsb_mf} drain_ac=1

.control
set num_threads=1
let low = 5e9
let high = 10.6e9

echo "device nominal_um ng finger_um ft_ghz fmax_ghz rin_ohm cgg_ff"
foreach device m1n m1p m2a m2b mf
  foreach width 1 2 3 4 5 6 8 10
    alterparam finger={$width}u
    reset
    save x{$device}_gate.target v.x{$device}_gate.vd#branch v.x{$device}_gate.vg#branch
    save v.x{$device}_drain.vd#branch v.x{$device}_drain.vg#branch

    * bias check
    op
    let target = abs(v(x{$device}_gate.target))
    let drain = abs(v.x{$device}_gate.vd#branch)
    if abs(drain - target) > 1e-3*target
      echo "error: $device drew $&drain A against $&target A at $width um fingers"
      quit 1
    end

    ac lin 3 5g 10.6g
    if length(frequency) <> 3
      echo "error: the ac run of $device at $width um fingers did not finish"
      quit 1
    end
    let y11 = -v.x{$device}_gate.vg#branch
    let y21 = -v.x{$device}_gate.vd#branch
    let y12 = -v.x{$device}_drain.vg#branch
    let y22 = -v.x{$device}_drain.vd#branch

    * ft from |h21| at 5 GHz, fmax from mason's u at 10.6 GHz, both at 20 dB/decade
    let h21 = mag(y21[0]/y11[0])
    let u_denominator = 4*(real(y11[2])*real(y22[2]) - real(y12[2])*real(y21[2]))
    if u_denominator <= 0
      echo "error: $device at $width um fingers is not unilaterally stable at 10.6 GHz"
      quit 1
    end
    let u = mag(y21[2] - y12[2])^2/u_denominator

    let fingers = fingers_{$device}
    let finger_um = floor(w_{$device}/fingers*1e8 + 0.5)/100
    let ft_ghz = floor(low*h21/1e8 + 0.5)/10
    let fmax_ghz = floor(high*sqrt(u)/1e8 + 0.5)/10
    let rin_ohm = floor(10*real(1/y11[2]) + 0.5)/10
    let cgg_ff = floor(imag(y11[2])/(2*pi*high)*1e16 + 0.5)/10
    echo "$device $width $&fingers $&finger_um $&ft_ghz $&fmax_ghz $&rin_ohm $&cgg_ff"

    * a failed run must not leave this row's vectors for the next one
    destroy all
  end
end
.endc
.end
