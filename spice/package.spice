* bond wire and pad of one pin, used by the benches only

* nominal wires: one bond wire on each supply pin, several down-bonds on each ground pin
.param l_supply_wire = 1n
.param r_supply_wire = 0.2
.param l_ground_wire = 0.2n
.param r_ground_wire = 0.05

* pad capacitance to the bench ground, as at the rf ports, then the wire
.subckt package PAD OUTSIDE l=1n r=0.2
CPAD PAD 0 50f
LWIRE PAD WIRE {l}
RWIRE WIRE OUTSIDE {r}
.ends package
