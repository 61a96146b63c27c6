import math
import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
output = os.path.join(root, "build", "gds", "core.gds")
if os.path.exists(output):
    os.remove(output)

# devices: name, kind, w, l, ng, drain, gate, source
# A row's tracks follow from its list. Dummies tie every terminal to one net,
# so that LVS drops them.

input_nmos = """
    dummy nmos 4u 0.13u 2 VSS VSS VSS
    M1N1 rfnmos 16u 0.13u 4 X1 GN SRCN
    M1N2 rfnmos 16u 0.13u 4 X1 GN SRCN
    M1N3 rfnmos 16u 0.13u 4 X1 GN SRCN
    M1N4 rfnmos 16u 0.13u 4 X1 GN SRCN
    MRC nmos 3u 0.13u 1 cdrain VBN1 csrc
    MR1 nmos 4u 0.13u 1 VBN1 VBN1 repsrc
    dummy nmos 3u 0.13u 1 VSS VSS VSS
    M1N5 rfnmos 16u 0.13u 4 X1 GN SRCN
    M1N6 rfnmos 16u 0.13u 4 X1 GN SRCN
    M1N7 rfnmos 16u 0.13u 4 X1 GN SRCN
    M1N8 rfnmos 16u 0.13u 4 X1 GN SRCN
    dummy nmos 4u 0.13u 2 VSS VSS VSS
"""

input_pmos = """
    M1P1 rfpmos 50u 0.13u 10 X1 GP SRCP
    M1P2 rfpmos 50u 0.13u 10 X1 GP SRCP
    M1P3 rfpmos 50u 0.13u 10 X1 GP SRCP
    M1P4 rfpmos 50u 0.13u 10 X1 GP SRCP
"""

replica_pmos = """
    MPC pmos 4.8u 0.13u 1 cdrain cdrain VDD
    MPC2 pmos 2.35u 0.13u 1 ctat cdrain VDD
"""

# pmos mirrors in two rows, the pshape row under the pgate row
# Each row is centred on its diode, MPS among the replica feeds and MP1 with
# MP2 among the pgate mirrors.
mirror_pshape = """
    dummy pmos 7u 1.75u 1 VDD VDD VDD
    MP3[1] pmos 21u 1.75u 3 VBN1 pshape VDD
    MP3[2] pmos 21u 1.75u 3 VBN1 pshape VDD
    MP3[3] pmos 21u 1.75u 3 VBN1 pshape VDD
    MP4 pmos 21u 1.75u 3 VBN2 pshape VDD
    MPS pmos 21u 1.75u 3 pshape pshape VDD
    MP5 pmos 14u 1.75u 2 VBT pshape VDD
    MP3[4] pmos 21u 1.75u 3 VBN1 pshape VDD
    MP3[5] pmos 21u 1.75u 3 VBN1 pshape VDD
    MP3[6] pmos 21u 1.75u 3 VBN1 pshape VDD
    dummy pmos 7u 1.75u 1 VDD VDD VDD
"""

mirror_pgate = """
    dummy pmos 7u 1.75u 1 VDD VDD VDD
    MPF[1] pmos 28u 1.75u 4 shape pgate VDD
    MP6 pmos 28u 1.75u 4 ctat pgate VDD
    MP1 pmos 28u 1.75u 4 ngate pgate VDD
    MP2 pmos 28u 1.75u 4 pgate pgate VDD
    MP7 pmos 14u 1.75u 2 vcas pgate VDD
    MPF[2] pmos 28u 1.75u 4 shape pgate VDD
    dummy pmos 7u 1.75u 1 VDD VDD VDD
"""

# ctat diode between its two copies, then the cascoded pair that turns the
# formed current into pshape
shaping = """
    dummy nmos 6.5u 1u 1 VSS VSS VSS
    MSF[1] nmos 13u 1u 2 shape ctat VSS
    MD nmos 13u 1u 2 ctat ctat VSS
    MSF[2] nmos 13u 1u 2 shape ctat VSS
    dummy nmos 6.5u 1u 1 VSS VSS VSS
    dummy nmos 6.5u 2u 1 VSS VSS VSS
    MX nmos 13u 2u 2 xcas shape VSS
    MY nmos 13u 2u 2 ycas shape VSS
    dummy nmos 6.5u 2u 1 VSS VSS VSS
    MXC nmos 40u 0.5u 4 shape vcas xcas
    MYC nmos 40u 0.5u 4 pshape vcas ycas
"""

beta_pair = """
    dummy nmos 9u 3u 1 VSS VSS VSS
    MN2[1] nmos 27u 3u 3 ncas ngate degen
    MN2[2] nmos 27u 3u 3 ncas ngate degen
    MN1 nmos 27u 3u 3 ngate ngate VSS
    MN2[3] nmos 27u 3u 3 ncas ngate degen
    MN2[4] nmos 27u 3u 3 ncas ngate degen
    dummy nmos 9u 3u 1 VSS VSS VSS
    MC2 nmos 20u 0.5u 4 pgate vcas ncas
    MCB nmos 2u 2u 1 vcas vcas VSS
"""

logic_nmos = """
    MINVN nmos 0.5u 0.13u 1 enb EN VSS
    MBUFN nmos 0.5u 0.13u 1 enbuf enb VSS
    MSOFF nmos 0.5u 0.13u 1 start enb VSS
    MSTART nmos 1u 1u 1 pgate start VSS
    MSENSE nmos 3u 3u 1 start ngate VSS
    MOFFN nmos 1u 0.13u 1 ngate enb VSS
    MOFFC nmos 1u 0.13u 1 ctat enb VSS
    MOFF1 nmos 1u 0.13u 1 VBN1 enb VSS
    MOFF2 nmos 1u 0.13u 1 VBN2 enb VSS
    MOFFT nmos 1u 0.13u 1 VBT enb VSS
    MR2 nmos 1.5u 0.13u 1 VBN2 VBN2 VSS
    MR3 nmos 2u 0.26u 1 VBT VBT VSS
"""

logic_pmos = """
    MINVP pmos 1u 0.13u 1 enb EN VDD
    MBUFP pmos 1u 0.13u 1 enbuf enb VDD
    MOFFP pmos 1u 0.13u 1 pgate enbuf VDD
    MOFFS pmos 1u 0.13u 1 pshape enbuf VDD
    MSPULL pmos 0.3u 20u 1 start enb VDD
"""

# resistors and caps: w, l or size
rref = ("3u", "21u")
rrep = ("2u", "0.59u")
rrep_compensation = ("1.5u", "0.59u")
rctat = ("1u", "13.2u")
rgate_half = ("0.5u", "29.05u")
ccoupling = "44.7u"
cshunt = "3.9u"
ctail = "36u"

layers = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}
metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# cut above each metal: name, size, space, enclosure
cuts = {
    "Metal1": ("Via1", 0.19, 0.29, 0.05),
    "Metal2": ("Via2", 0.19, 0.29, 0.05),
    "Metal3": ("Via3", 0.19, 0.29, 0.05),
    "Metal4": ("Via4", 0.19, 0.29, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.42),
}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("core")
index = {name: layout.layer(*spec) for name, spec in layers.items()}
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    raise RuntimeError("library SG13_dev not found, KLAYOUT_PATH must name the kit's klayout folder")


# drawing

def box(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def array(cut, x0, y0, x1, y1, size, space, margin, margin_x=None):
    count = []
    for low, high, edge in ((x0, x1, margin if margin_x is None else margin_x), (y0, y1, margin)):
        n = int((high - low - 2 * edge + space) / (size + space) + 1e-6)
        if n < 1:
            raise RuntimeError(f"no room for {cut} in ({x0:.3f}, {y0:.3f}; {x1:.3f}, {y1:.3f})")
        count.append(n)
    pitch = size + space
    left = (x0 + x1 - count[0] * pitch + space) / 2
    bottom = (y0 + y1 - count[1] * pitch + space) / 2
    for i in range(count[0]):
        for j in range(count[1]):
            box(cut, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)


def stack(x0, y0, x1, y1, low, high, margin_x=None):
    """metal on every layer from low to high over one rectangle, with vias between"""
    first, last = metals.index(low), metals.index(high)
    for metal in metals[first:last + 1]:
        box(metal, x0, y0, x1, y1)
    for metal in metals[first:last]:
        cut, size, space, margin = cuts[metal]
        array(cut, x0, y0, x1, y1, size, space, margin, margin_x)


def label(net, metal, x, y):
    pin = layout.layer(layers[metal][0], 2)
    top.shapes(pin).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(pin).insert(pya.DText(net, x, y))


def shapes_of(cell, layer, transform=pya.DCplxTrans()):
    found = []
    iterator = cell.begin_shapes_rec(index[layer])
    while not iterator.at_end():
        if not iterator.shape().is_text():
            found.append(iterator.shape().dbbox().transformed(transform * iterator.dtrans()))
        iterator.next()
    return found


def extent(cell, layer, transform):
    total = pya.DBox()
    for b in shapes_of(cell, layer, transform):
        total += b
    return total


def pcell(name, x, y, rotation=0, **params):
    """one kit PCell at (x, y)
    A variant without contacts or plates stops the script, because KLayout
    goes on with a broken device."""
    declaration = library.layout().pcell_declaration(name)
    if declaration is None:
        raise RuntimeError(f"PCell {name} not found in SG13_dev")
    variant = layout.add_pcell_variant(library, declaration.id(), params)
    cell = layout.cell(variant)
    needed = ["Metal5", "TopMetal1"] if name == "cmim" else ["Cont", "Metal1"]
    for layer in needed:
        if not shapes_of(cell, layer):
            raise RuntimeError(f"PCell {name} {params} has no {layer}")
    transform = pya.DCplxTrans(1, rotation, False, x, y)
    top.insert(pya.DCellInstArray(variant, transform))
    return cell, transform


# devices and rows

class Device:
    def __init__(self, line, x, y):
        name, kind, w, l, ng, self.drain, self.gate, self.source = line.split()
        self.kind = kind
        cell, transform = pcell(kind, x, y, w=w, l=l, ng=ng)
        self.stripes = sorted({(round(b.left, 3), round(b.right, 3)) for b in shapes_of(cell, "Metal1", transform)})
        self.gates = sorted({(round(b.left, 3), round(b.right, 3)) for b in shapes_of(cell, "GatPoly", transform)})
        if len(self.stripes) != int(ng) + 1 or len(self.gates) != int(ng):
            raise RuntimeError(f"{name}: {len(self.stripes)} stripes and {len(self.gates)} gates for ng={ng}")
        contacts = shapes_of(cell, "Cont", transform)
        for left, right in self.stripes:
            if not any(left - 0.01 < c.center().x < right + 0.01 for c in contacts):
                raise RuntimeError(f"{name}: a source or drain without contacts")
        active = extent(cell, "Activ", transform)
        self.left, self.right, self.bottom, self.top = active.left, active.right, active.bottom, active.top

    def net(self, stripe):
        return self.source if stripe % 2 == 0 else self.drain

    def strap(self):
        """gate strap, tied to a stripe of its own net (diodes, dummies)"""
        base = self.top + 0.35
        left, right = self.gates[0][0], self.gates[-1][1]
        if right - left < 0.3:
            middle = (left + right) / 2
            left, right = middle - 0.15, middle + 0.15
        for gate_left, gate_right in self.gates:
            box("GatPoly", gate_left, self.top, gate_right, base)
        box("GatPoly", left, base, right, base + 0.44)
        array("Cont", left, base + 0.07, right, base + 0.37, 0.16, 0.18, 0.07)
        metal = [left, base + 0.02, right, base + 0.42]
        tied = [s for i, s in enumerate(self.stripes) if self.net(i) == self.gate]
        if tied:
            metal[0], metal[2] = min(metal[0], tied[0][0]), max(metal[2], tied[0][1])
            box("Metal1", tied[0][0], self.top, tied[0][1], base + 0.1)
        box("Metal1", *metal)
        return metal


class RadioDevice:
    """kit RF transistor, its guard ring's corner at (x, y)
    The PCell closes a gate ring and a guard ring of metal1 around the
    fingers, so stripes and gate leave on metal2 over both rings."""

    def __init__(self, line, x, y, rotation=90):
        name, kind, w, l, ng, self.drain, self.gate, self.source = line.split()
        self.kind = kind
        params = {"w": w, "l": l, "ng": ng}
        declaration = library.layout().pcell_declaration(kind)
        guard = extent(layout.cell(layout.add_pcell_variant(library, declaration.id(), params)), "Activ",
                       pya.DCplxTrans(1, rotation, False, 0, 0))
        cell, self.transform = pcell(kind, x - guard.left, y - guard.bottom, rotation, **params)
        self.check(name, cell, float(w[:-1]), float(l[:-1]), int(ng))

        # the PCell's own frame: fingers across, stripes stacked upwards
        active = sorted(shapes_of(cell, "Activ"), key=lambda b: b.area())
        channel, ring = active[0], active[-1]
        gate_ring = next(b for b in shapes_of(cell, "Metal1") if b & channel == channel)
        self.stripe_boxes = [self.place(b) for b in sorted(shapes_of(cell, "Metal2"), key=lambda b: b.bottom)]
        self.gate_bars = [self.place(pya.DBox(gate_ring.left, gate_ring.bottom, gate_ring.right, gate_ring.bottom + 0.3)),
                          self.place(pya.DBox(gate_ring.left, gate_ring.top - 0.3, gate_ring.right, gate_ring.top)),
                          self.place(pya.DBox(gate_ring.left, gate_ring.bottom, gate_ring.left + 0.3, gate_ring.top)),
                          self.place(pya.DBox(gate_ring.right - 0.3, gate_ring.bottom, gate_ring.right, gate_ring.top))]
        self.guard_bars = [self.place(pya.DBox(ring.left, ring.bottom, ring.right, ring.bottom + 0.32)),
                           self.place(pya.DBox(ring.left, ring.top - 0.32, ring.right, ring.top)),
                           self.place(pya.DBox(ring.left, ring.bottom, ring.left + 0.32, ring.top)),
                           self.place(pya.DBox(ring.right - 0.32, ring.bottom, ring.right, ring.top))]
        self.channel = self.place(channel)
        placed = self.place(ring)
        self.left, self.right, self.bottom, self.top = placed.left, placed.right, placed.bottom, placed.top

    def place(self, box):
        return box.transformed(self.transform)

    @staticmethod
    def check(name, cell, w, l, ng):
        """the drawn fingers against the device list"""
        active = sorted(shapes_of(cell, "Activ"), key=lambda b: b.area())
        channel = active[0]
        fingers = [b for b in shapes_of(cell, "GatPoly") if abs(b.height() - l) < 1e-3]
        width = [round(min(b.right, channel.right) - max(b.left, channel.left), 3) for b in fingers]
        if len(fingers) != ng or any(abs(each * ng - w) > 1e-3 for each in width):
            raise RuntimeError(f"{name}: {len(fingers)} fingers of {width} um for w={w}u ng={ng}")
        stripes = sorted(shapes_of(cell, "Metal2"), key=lambda b: b.bottom)
        if len(stripes) != ng + 1:
            raise RuntimeError(f"{name}: {len(stripes)} metal2 stripes for ng={ng}")
        contacts, vias = shapes_of(cell, "Cont"), shapes_of(cell, "Via1")
        for stripe in stripes:
            for cuts in (contacts, vias):
                if not any(stripe.contains(c.center()) for c in cuts):
                    raise RuntimeError(f"{name}: a source or drain stripe without contacts or vias")

    def net(self, stripe):
        return self.source if stripe % 2 == 0 else self.drain

    def strap(self):
        return [self.left, self.top, self.right, self.top]

    def wire(self, row):
        """stripes down to the row's tracks, gate up to its track, guard ring to the supply"""
        for i, stripe in enumerate(self.stripe_boxes):
            x = stripe.center().x
            track = row.tracks["below", self.net(i)]
            check_path(row, "below", self.net(i), "Metal2")
            row.ends.setdefault(("below", self.net(i)), []).append(x)
            band = min(track[3] - track[1], 0.77)
            box("Metal2", stripe.left, track[3] - band, stripe.right, stripe.bottom + 0.1)
            if row.layers["below", self.net(i)] != "Metal2":
                stack(x - 0.105, track[3] - band, x + 0.105, track[3], "Metal2", row.layers["below", self.net(i)], 0.01)

        bar = max(self.gate_bars, key=lambda b: b.center().y)
        track = row.tracks["above", self.gate]
        check_path(row, "above", self.gate, "Metal2")
        array("Via1", bar.left + 0.3, bar.bottom, bar.right - 0.3, bar.top, 0.19, 0.29, 0.055)
        box("Metal2", bar.left + 0.3, bar.bottom + 0.05, bar.right - 0.3, track[1] + min(track[3] - track[1], 0.77))
        row.ends.setdefault(("above", self.gate), []).extend([bar.left + 0.6, bar.right - 0.6])

        for side in sorted(self.guard_bars, key=lambda b: b.height())[-2:]:
            row.drop(row.supply, side.center().x, side.bottom + 0.1)


def check_path(row, side, net, layer):
    """stops a line on layer to net's track that would cross another track on that layer"""
    own = row.tracks[side, net]
    for (other_side, other), track in row.tracks.items():
        between = track[1] > own[3] if side == "below" else track[3] < own[1]
        if other_side == side and other != net and between and row.layers[other_side, other] == layer:
            raise RuntimeError(f"a {layer} line to {net} would cross the track of {other}")


def plan(text, supply, wide):
    """tracks below for sources and drains, the supply last, and above for gates"""
    below, above = [], []
    for line in text.strip().splitlines():
        drain, gate, source = line.split()[5:]
        for net in (drain, source):
            if net != supply and net not in below:
                below.append(net)
        if gate not in (drain, source) and gate not in above:
            above.append(gate)

    def spec(net, width=0.4, layer="Metal2"):
        given = wide.get(net, ())
        return (net,) + given + (width, layer)[len(given):]

    return [spec(net) for net in below] + [spec(supply, 1.0)], [spec(net) for net in above]


def bank(tracks):
    return 0.3 + sum(track[1] + 0.4 for track in tracks) - 0.4


class Row:
    """devices side by side, with their tracks and tap"""

    def __init__(self, text, x, base, supply, wide=None, align=None, gap=0.7):
        below, above = plan(text, supply, wide or {})
        y = align.devices[0].bottom if align else base + bank(below)
        self.devices = []
        for line in text.strip().splitlines():
            self.devices.append((RadioDevice if line.split()[1].startswith("rf") else Device)(line, x, y))
            x = self.devices[-1].right + gap
        self.kind = self.devices[0].kind.removeprefix("rf")
        self.left, self.right = self.devices[0].left, self.devices[-1].right
        self.supply, self.tap_width = supply, below[-1][1]
        self.tracks, self.layers, self.ends = {}, {}, {}

        edge = y - 0.3
        for net, width, layer in below:
            self.tracks["below", net] = [None, edge - width, None, edge]
            self.layers["below", net] = layer
            edge -= width + 0.4
        self.bottom = edge + 0.4

        straps = {device: device.strap() for device in self.devices}
        edge = max(m[3] for m in straps.values()) + 0.45
        for net, width, layer in above:
            self.tracks["above", net] = [None, edge, None, edge + width]
            self.layers["above", net] = layer
            edge += width + 0.4
        self.top = edge - 0.4 if above else edge - 0.45

        for device in self.devices:
            if isinstance(device, RadioDevice):
                device.wire(self)
                continue
            for i, (left, right) in enumerate(device.stripes):
                self.drop(device.net(i), (left + right) / 2, device.bottom)
            if ("above", device.gate) in self.tracks:
                # rounded, because a diode's strap reaches over its drain and its middle
                # can fall off the 5 nm grid
                metal = straps[device]
                self.drop(device.gate, round((metal[0] + metal[2]) / 2, 2), metal[1], "above")

    def track(self, net, side="below"):
        return self.tracks[side, net]

    def drop(self, net, x, y, side="below"):
        """a metal1 line from (x, y) to a track of net
        Lines are narrow and land at the track's near edge, because drain and
        source lines side by side add to the capacitance of the devices."""
        track = self.tracks[side, net]
        self.ends.setdefault((side, net), []).append(x)
        if (side, net) == ("below", self.supply) and self.left < x < self.right:
            box("Metal1", x - 0.08, y, x + 0.08, track[1])
            return
        band = min(track[3] - track[1], 0.77)
        landing = [track[3] - band, track[3]] if track[1] < y else [track[1], track[1] + band]
        box("Metal1", x - 0.08, y, x + 0.08, landing[0] if track[1] < y else landing[1])
        stack(x - 0.105, landing[0], x + 0.105, landing[1], "Metal1", self.layers[side, net], 0.01)

    def stretch(self, reach=None):
        """tracks to their last connection or reach"""
        reach = reach or {}
        for key, track in self.tracks.items():
            xs = self.ends.get(key, []) + list(reach.get(key[1], ()))
            if key == ("below", self.supply):
                xs += [self.left, self.right]
            track[0], track[2] = min(xs) - 0.3, max(xs) + 0.3
            box(self.layers[key], *track)

    def finish(self, reach=None):
        """tracks, and the tap"""
        self.stretch(reach)
        t = self.tracks["below", self.supply]
        tap = "ptap1" if self.kind == "nmos" else "ntap1"
        cell, transform = pcell(tap, self.left, t[1], w=f"{self.right - self.left:.3f}u", l=f"{self.tap_width:.3f}u")
        metal = extent(cell, "Metal1", transform)
        array("Via1", metal.left, t[1], metal.right, t[3], 0.19, 0.29, 0.05)
        if self.kind == "pmos":
            box("NWell", self.left - 0.6, t[1] - 0.6, self.right + 0.6, max(d.top for d in self.devices) + 0.31)


class Bank(Row):
    """RF units side by side in one n-well, neighbours sharing a guard ring bar
    Two metal3 lines over each unit take its sources to the source track
    under the well and its drains across that to the drain track, which lies
    level with the drain track of the row to the left."""

    def __init__(self, text, x, level, width=2.0):
        lines = text.strip().splitlines()
        drain, gate, source = lines[0].split()[5:]
        if any(line.split()[5:] != [drain, gate, source] for line in lines):
            raise RuntimeError("the units of a bank share drain, gate and source")
        self.supply = None
        sources = [level[3] + 0.4, level[3] + 0.4 + width]
        self.tracks = {("below", drain): [None, level[1], None, level[3]], ("below", source): [None, sources[0], None, sources[1]]}
        self.layers = {("below", drain): "Metal3", ("below", source): "Metal2", ("above", gate): "Metal2"}
        self.ends = {("below", drain): [x]}

        base = sources[1] + 0.3
        self.devices = []
        for line in lines:
            self.devices.append(RadioDevice(line, x, base, rotation=0))
            x = self.devices[-1].right - 0.32
        self.left, self.right = self.devices[0].left, self.devices[-1].right
        self.bottom = level[1]
        above = [self.devices[0].top + 0.45, self.devices[0].top + 0.85]
        self.tracks["above", gate] = [None, above[0], None, above[1]]
        self.top = above[1]

        # guard ring to the source track
        array("Via1", self.left, base, self.right, base + 0.32, 0.19, 0.29, 0.065)
        box("Metal2", self.left, sources[1] - 0.1, self.right, base + 0.32)

        for unit in self.devices:
            middle = unit.channel.center().x
            columns = {source: (unit.channel.left + 0.05, middle - 0.12), drain: (middle + 0.12, unit.channel.right - 0.05)}
            highest = {}
            for i, stripe in enumerate(unit.stripe_boxes):
                left, right = columns[unit.net(i)]
                array("Via2", left, stripe.bottom, right, stripe.top, 0.19, 0.22, 0.005, 0.05)
                highest[unit.net(i)] = stripe.top
            left, right = columns[source]
            box("Metal3", left, sources[0], right, highest[source])
            array("Via2", left, sources[0], right, base + 0.32, 0.19, 0.29, 0.05)
            self.ends.setdefault(("below", source), []).extend([left, right])
            left, right = columns[drain]
            box("Metal3", left, level[1], right, highest[drain])
            self.ends["below", drain].extend([left, right])

            bar = max(unit.gate_bars, key=lambda b: b.center().y)
            array("Via1", bar.left + 0.3, bar.bottom, bar.right - 0.3, bar.top, 0.19, 0.29, 0.055)
            box("Metal2", bar.left + 0.3, bar.bottom + 0.05, bar.right - 0.3, above[1])
            self.ends.setdefault(("above", gate), []).extend([bar.left + 0.6, bar.right - 0.6])

    def finish(self, reach=None):
        """tracks only, since the PCells tie the well"""
        self.stretch(reach)


def rppd(x, y, size, rotation=0):
    """kit rppd, returns the metal1 bars of its ends, the origin's first"""
    cell, transform = pcell("rppd", x, y, rotation, w=size[0], l=size[1], b="0")
    bars = sorted(shapes_of(cell, "Metal1", transform), key=lambda b: (b.center() - pya.DPoint(x, y)).abs())
    return bars[0], bars[-1]


def cmim(x, y, size):
    """kit MIM, returns its bottom and top plates"""
    cell, transform = pcell("cmim", x, y, w=size, l=size)
    return extent(cell, "Metal5", transform), extent(cell, "TopMetal1", transform)


def jog(x, low, high):
    """metal3 line at x between two metal2 tracks"""
    for track in (low, high):
        stack(x - 0.3, track[1], x + 0.3, track[3], "Metal2", "Metal3")
    box("Metal3", x - 0.3, low[1], x + 0.3, high[3])


# spine channel, one metal3 line a net
spines, taps, ends = {}, {}, {}
x = 0.0
for net in ("VSS", "VDD", "EN", "enb", "enbuf", "start", "pgate", "ngate", "vcas", "ctat", "shape", "pshape",
            "VBN1", "VBN2", "VBT"):
    width = 2.0 if net in ("VSS", "VDD") else 0.6
    spines[net], taps[net], ends[net] = [x, None, x + width, None], [], []
    x += width + 0.6
left = x + 1.5


def to_spines(row, reach=None):
    reach = dict(reach or {})
    for side, net in row.tracks:
        if net in spines:
            reach[net] = reach.get(net, ()) + (spines[net][0] + 0.3,)
    row.finish(reach)
    for (side, net), track in row.tracks.items():
        if net in spines:
            taps[net].append((track[1], track[3]))


gap = 1.2

# enable logic and start-up
logic_p = Row(logic_pmos, left, 0.0, "VDD")
to_spines(logic_p)
logic_n = Row(logic_nmos, left, logic_p.top + gap, "VSS")

# beta multiplier pair and its cascode, reference resistor between dummy stripes
pair = Row(beta_pair, left, logic_n.top + gap, "VSS")
x = pair.right + 2.0 + float(rref[1][:-1]) + 0.43
y = pair.devices[0].bottom + 0.61
stripes = [rppd(x, y + i * 4.0, rref, 90) for i in range(3)]
for near, far in stripes[::2]:
    box("Metal1", far.left, far.bottom, near.right, near.top)
column = stripes[0][0].right + 0.5
box("Metal1", stripes[0][0].left, stripes[0][0].bottom, column + 0.3, stripes[-1][0].top)
pair.drop("VSS", column + 0.15, stripes[-1][0].top)
degen = stripes[1][1]
stack(degen.left, degen.bottom + 0.5, degen.right, degen.top - 0.5, "Metal1", "Metal2")
box("Metal2", degen.left, pair.track("degen")[1], degen.right, degen.top - 0.5)
pair.ends["below", "degen"].append(degen.right - 0.3)
pair.top = max(pair.top, stripes[-1][0].top + 0.5)
pair_right = column + 0.3
to_spines(pair)

# tail cap, top plate down through an island
tail_plate, tail_top = cmim(max(logic_n.right, logic_p.right, pair_right) + 6.0, logic_p.bottom + 0.6, ctail)
vbt = logic_n.track("VBT")
middle = (vbt[1] + vbt[3]) / 2
island = [tail_plate.left - 4.5, middle - 0.82, tail_plate.left - 2.86, middle + 0.82]
stack(island[0], vbt[1], island[2], vbt[3], "Metal2", "Metal3")
stack(*island, "Metal3", "TopMetal1")
box("TopMetal1", island[0], island[1], tail_top.left + 1.0, island[3])
t = logic_n.track("VSS")
stack(tail_plate.left - 2.2, t[1], tail_plate.left, t[3], "Metal2", "Metal5")
to_spines(logic_n, {"VBT": (island[2],), "VSS": (tail_plate.left,)})

# ctat diode and the formed current, RC beyond the row's end
shape_row = Row(shaping, left, max(pair.top, tail_plate.top) + gap, "VSS")
near, far = rppd(shape_row.right + 1.5 + float(rctat[1][:-1]) + 0.43, shape_row.devices[0].bottom + 0.2, rctat, 90)
shape_row.drop("VSS", near.center().x, near.center().y)
shape_row.drop("ctat", far.center().x, far.center().y)
to_spines(shape_row)

# pmos mirrors, the pgate row on top for the jogs to the m1p replica
pshape_row = Row(mirror_pshape, left, shape_row.top + gap + 0.6, "VDD")
to_spines(pshape_row)
top_row = Row(mirror_pgate, left, pshape_row.top + gap + 0.6, "VDD")

# input pair and replicas
# X1 runs on metal3, where the source lines that cross it couple less.
rf = {"X1": (2.0, "Metal3"), "SRCN": (2.0, "Metal2")}
m1n = Row(input_nmos, left + 11.5, top_row.top + gap, "VSS", rf)
m1p = Bank(input_pmos, m1n.right + 3.5, m1n.track("X1"))

# replica source resistors left of m1n
y = m1n.devices[0].bottom + 0.61
near, far = rppd(left + 0.5, y, rrep)
m1n.drop("repsrc", near.center().x, near.top)
near_compensation, far_compensation = rppd(left + 6.5, y, rrep_compensation)
m1n.drop("csrc", near_compensation.center().x, near_compensation.top)
box("Metal1", left - 0.2, far.bottom, far_compensation.right, far.top)
m1n.drop("VSS", left - 0.07, far.top)

# coupling caps over a vssi shield, their top plates joined by the gate bus
# The shield takes the plates' capacitance from the substrate, which is VSS,
# to the input's own return. VSS carries the output current through its bond
# wire, so gate capacitance to it feeds the output back into the input.
shield_bottom = max(m1n.top, m1p.top) + 0.8
cap_y = shield_bottom + 2.0
plate_n, top_n = cmim(m1n.right - 0.6 - float(ccoupling[:-1]), cap_y + 0.6, ccoupling)
plate_p, top_p = cmim(m1p.left + 0.6, cap_y + 0.6, ccoupling)
box("TopMetal1", top_n.right - 1.0, top_n.center().y - 5.0, top_p.left + 1.0, top_n.center().y + 5.0)
label("GATE", "TopMetal1", (top_n.right + top_p.left) / 2, top_n.center().y)

# gate tracks to the plates, a few narrow columns each
for row, plate, net in ((m1n, plate_n, "GN"), (m1p, plate_p, "GP")):
    t = row.track(net, "above")
    row.ends["above", net] += [plate.left + 0.3, plate.right - 0.3]
    for x in (plate.left + 2.0, plate.center().x, plate.right - 2.0):
        stack(x - 1.0, t[1], x + 1.0, t[3], "Metal2", "Metal5")
        box("Metal5", x - 1.0, t[1], x + 1.0, plate.bottom + 0.1)

# ladder shunt cap above the gate bus, its bottom plate on a port of its own
pad_plate, pad_top = cmim((plate_n.right + plate_p.left) / 2 - 1.95, plate_n.top + 4.0, cshunt)
label("PAD", "TopMetal1", pad_top.center().x, pad_top.center().y)
strap = [pad_plate.left, pad_plate.bottom - 2.0, pad_plate.right, pad_plate.bottom]
box("Metal5", *strap)
stack(*strap, "Metal2", "Metal5")
label("VSSI", "Metal5", pad_plate.center().x, pad_plate.bottom - 1.0)

# shield in strips joined at the left, since metal2 over 30 um wide needs slits
shield = [plate_n.left - 1.5, shield_bottom, plate_p.right + 1.5, plate_n.top + 3.0]
count = math.ceil((shield[3] - shield[1]) / 28.0)
height = (shield[3] - shield[1] - 0.6 * (count - 1)) / count
for i in range(count):
    bottom = shield[1] + i * (height + 0.6)
    box("Metal2", shield[0], bottom, shield[2], bottom + height)
box("Metal2", shield[0], shield[1], shield[0] + 3.0, shield[3])
box("Metal2", pad_plate.left - 3.0, shield[3], pad_plate.right + 3.0, pad_plate.top + 3.0)

# gate resistors
# Each is drawn as two series halves, so that both ends sit at the tracks.
base = cap_y + 2.0
halves = [rppd(x, base, rgate_half) for x in (plate_n.left - 4.0, plate_n.left - 2.5)]
box("Metal1", halves[0][1].left, halves[0][1].bottom, halves[1][1].right, halves[1][1].top)
m1n.drop("GN", halves[1][0].center().x, halves[1][0].top, "above")
bar = halves[0][0]
stack(bar.left, bar.bottom, bar.right, bar.top, "Metal1", "Metal2")
box("Metal2", spines["VBN1"][0], bar.bottom, bar.right, bar.top)
taps["VBN1"].append((bar.bottom, bar.top))

right = max(plate_p.right, m1p.right)
halves = [rppd(x, base, rgate_half) for x in (right + 2.0, right + 3.5)]
box("Metal1", halves[0][1].left, halves[0][1].bottom, halves[1][1].right, halves[1][1].top)
m1p.drop("GP", halves[0][0].center().x, halves[0][0].top, "above")
m1p.drop("X1", halves[1][0].center().x, halves[1][0].top)

# m1p replica in a well of its own, joined to the rows below by metal3 jogs
replica = Row(replica_pmos, right + 6.0, None, "VDD", align=m1n)
jogs = {"cdrain": replica.left - 1.2, "ctat": replica.right + 1.2, "VDD": replica.right + 2.4}
replica.finish({net: (x,) for net, x in jogs.items()})
jog(jogs["cdrain"], m1n.track("cdrain"), replica.track("cdrain"))
jog(jogs["ctat"], top_row.track("ctat"), replica.track("ctat"))
jog(jogs["VDD"], top_row.track("VDD"), replica.track("VDD"))

m1p.finish()
to_spines(m1n, {"X1": (m1p.left + 1.0,), "cdrain": (jogs["cdrain"],)})
to_spines(top_row, {"ctat": (jogs["ctat"],), "VDD": (jogs["VDD"],)})

# spines
for net, spine in spines.items():
    if not taps[net]:
        continue
    reached = [y for t in taps[net] for y in t] + ends[net]
    spine[1], spine[3] = min(reached), max(reached)
    box("Metal3", *spine)
    for bottom, top_edge in taps[net]:
        array("Via2", spine[0], bottom, spine[2], top_edge, 0.19, 0.29, 0.05)

# ports
for net in ("VSS", "VDD", "EN", "VBN2", "VBT"):
    spine = spines[net]
    label(net, "Metal3", (spine[0] + spine[2]) / 2, spine[1] + 0.5)
for row, net in ((m1n, "SRCN"), (m1p, "SRCP"), (m1p, "X1")):
    t = row.track(net)
    label(net, row.layers["below", net], t[2] - 0.5, (t[1] + t[3]) / 2)

os.makedirs(os.path.dirname(output), exist_ok=True)
options = pya.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(output, options)
print(f"wrote {output}")
