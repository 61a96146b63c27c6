#!/usr/bin/env python3
"""The drawn core as one device per PCell, from Magic's netlist of one device per finger."""

import argparse
import re
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

MODELS = {"nmos": "sg13_lv_nmos", "rfnmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "rfpmos": "sg13_lv_pmos"}
RADIO = {"rfnmos", "rfpmos"}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "SalBlock": (28, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
STACK = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]

# n-well to substrate junction: zero-bias capacitance, grading and built-in
# potential of the area, the side wall and the corners of one box. An n-well
# 3 um wide or more gets nBuLay under it (SG13G2 Layout Rules, 4.2 Special
# Layer Configuration), so these are the figures of the isolbox's outer
# junction in the kit's diode models (ddnwpsub at xd = 0), per um2 and um.
AREA = (70.13e-18, 0.3874, 0.3357)
SIDE = (471.3008e-18, 0.2842892, 0.6372219)
CORNERS = (389.8354e-18, 0.3029153, 0.51)
CORNERS_OF_A_BOX = 14.4

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class ExtractionError(Exception):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    values: dict = field(default_factory=dict)
    text: str = ""


@dataclass
class Finger:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float
    areas: dict


@dataclass
class PCell:
    kind: str
    where: str
    width: float
    length: float
    fingers: int
    gate: int
    sides: frozenset
    channels: db.Region


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise ExtractionError(f"'{text}' is no number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1)


def microns(text):
    return round(number(text) * 1e6, 4)


# magic's netlist

def read_netlist(path, cell):
    """ports, elements and other cards of the cell's .subckt"""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"{path}: cannot be read ({error})") from None
    lines = []
    for number_of_line, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise ExtractionError(f"{path}:{number_of_line}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.startswith("*"):
            lines.append((number_of_line, line))

    ports, elements, cards, inside, closed = None, [], [], False, False
    for where, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None or len(words) < 2 or words[1] != cell:
                raise ExtractionError(f"{path}:{where}: a .subckt other than the one of {cell}")
            ports, inside = words[2:], True
        elif keyword == ".ends":
            if not inside:
                raise ExtractionError(f"{path}:{where}: .ends outside the .subckt")
            inside, closed = False, True
        elif keyword == ".global" and not inside:
            cards.append(line)
        elif not inside:
            raise ExtractionError(f"{path}:{where}: '{line[:60]}' outside the .subckt")
        else:
            try:
                elements.append(element(line))
            except ExtractionError as error:
                raise ExtractionError(f"{path}:{where}: {error}") from None
    if ports is None or not closed:
        raise ExtractionError(f"{path}: no complete .subckt {cell}")
    names = Counter(item.name.lower() for item in elements)
    if twice := [name for name, count in names.items() if count > 1]:
        raise ExtractionError(f"{path}: {twice[0]} is named twice")
    return ports, elements, cards


def element(line):
    words = line.split()
    letter = words[0][0].upper()
    if letter in "CR":
        if len(words) != 4:
            raise ExtractionError(f"'{line[:60]}' is no two-node {letter}")
        number(words[3])
        return Element(words[0], words[1:3], values={"value": words[3]}, text=line)
    if letter != "X":
        raise ExtractionError(f"'{line[:60]}' is no element of a Magic netlist")
    values = dict(word.split("=", 1) for word in words if "=" in word)
    plain = [word for word in words if "=" not in word]
    if len(plain) < 3 or any(not key or not value for key, value in values.items()):
        raise ExtractionError(f"'{line[:60]}' cannot be read")
    if words.index(plain[-1]) != len(plain) - 1:
        raise ExtractionError(f"'{line[:60]}' has a node after its parameters")
    return Element(plain[0], plain[1:-1], plain[-1], values, line)


def fingers_of(elements, where):
    found = []
    for item in elements:
        if item.model not in MODELS.values():
            continue
        if len(item.nodes) != 4 or "w" not in item.values or "l" not in item.values:
            raise ExtractionError(f"{where}: {item.name} is no MOS finger with four nodes, w and l")
        if number(item.values.get("ng", "1")) != 1 or number(item.values.get("m", "1")) != 1:
            raise ExtractionError(f"{where}: {item.name} is more than one finger")
        try:
            areas = {key: number(item.values.get(key, "0")) for key in ("ad", "as", "pd", "ps")}
            found.append(Finger(item.name, *item.nodes, item.model, microns(item.values["w"]), microns(item.values["l"]), areas))
        except ExtractionError as error:
            raise ExtractionError(f"{where}: {item.name}: {error}") from None
    return found


# the drawn pcells

def read_pcells(path, cell):
    """every MOS PCell of the cell, its fingers measured and its nets traced"""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ExtractionError(f"{path}: cannot be read ({error})") from None
    top = layout.cell(cell)
    if top is None:
        raise ExtractionError(f"{path}: no cell {cell}")

    # connectivity down to diffusion and gate poly, with resistor bodies cut out
    trace = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {name: trace.make_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}
    diffusion = drawn["Activ"] - drawn["GatPoly"]
    poly = drawn["GatPoly"] - drawn["SalBlock"]
    trace.register(diffusion, "diffusion")
    trace.register(poly, "poly")
    for name in STACK:
        trace.connect(drawn[name])
    for low, high in zip(STACK, STACK[1:]):
        trace.connect(drawn[low], drawn[high])
    trace.connect(diffusion)
    trace.connect(poly)
    trace.connect(diffusion, drawn["Cont"])
    trace.connect(poly, drawn["Cont"])
    for name in STACK[1::2]:
        text = trace.make_text_layer(layout.layer(LAYERS[name][0], 2), name + ".pin")
        trace.connect(drawn[name], text)
    trace.extract_netlist()

    def net(layer, point, what, kind, where):
        found = trace.probe_net(layer, point)
        if found is None:
            raise ExtractionError(f"{kind} at {where}: no {what}")
        return found

    names, pcells = {}, []
    activ = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Activ"])))
    gates = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["GatPoly"])))
    for instance in top.each_inst():
        kind = instance.cell.basic_name()
        if kind not in MODELS:
            continue
        if instance.is_regular_array():
            raise ExtractionError(f"{kind} is placed as an array, which is not read")
        where = f"({instance.dcplx_trans.disp.x:.3f}, {instance.dcplx_trans.disp.y:.3f})"
        own_activ, own_poly = (db.Region(instance.cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
                               .transformed(instance.cplx_trans).merged() for name in ("Activ", "GatPoly"))
        channels = own_activ & own_poly
        if channels.is_empty():
            raise ExtractionError(f"{kind} at {where} has no channel")
        sizes, gate_nets, side_nets = set(), set(), set()
        for channel in channels.each():
            edges = db.Edges([channel]) & (own_activ - own_poly).edges()
            width = edges.length() / 2
            sizes.add((round(width * layout.dbu, 4), round(channel.area() / width * layout.dbu, 4)))
            middle = channel.bbox().center()
            gate = net(poly, middle.to_dtype(layout.dbu), "gate poly", kind, where)
            gate_nets.add(gate.cluster_id)
            names[gate.cluster_id] = gate.name
            for edge in edges.each():
                outward = db.DVector(edge.dy(), -edge.dx()) * (1 / edge.length())
                if outward.sprod(db.DVector(edge.bbox().center() - middle)) < 0:
                    outward = -outward
                point = edge.bbox().center().to_dtype(layout.dbu) + outward * 0.005
                side = net(diffusion, point, "diffusion beside a finger", kind, where)
                side_nets.add(side.cluster_id)
                names[side.cluster_id] = side.name
        if len(sizes) != 1 or len(gate_nets) != 1 or not 1 <= len(side_nets) <= 2:
            raise ExtractionError(f"{kind} at {where}: fingers of {len(sizes)} sizes on {len(gate_nets)} gates and {len(side_nets)} diffusions")
        (width, length), = sizes
        pcells.append(PCell(kind, where, width, length, channels.count(), gate_nets.pop(), frozenset(side_nets), channels))

    # a device outside a known PCell would leave its fingers unassigned
    everywhere = (activ.merged() & gates.merged()).count()
    if everywhere != sum(pcell.fingers for pcell in pcells):
        raise ExtractionError(f"{path}: {everywhere} channels drawn, {sum(pcell.fingers for pcell in pcells)} of them in MOS PCells")
    wells = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["NWell"]))).merged()
    return pcells, names, wells, layout.dbu


# fingers to pcells

def signature(model, width, length, count, gate, sides, name):
    return (model, width, length, count, gate in sides, len(sides), name(gate), tuple(sorted(name(side) or "" for side in sides)))


def assign(fingers, pcells, names, ports):
    """{group of fingers with the same nets: the PCells drawn for it}"""
    classes = Counter()
    for finger in fingers:
        classes[finger.model, finger.width, finger.length] += 1
    for pcell in pcells:
        classes[MODELS[pcell.kind], pcell.width, pcell.length] -= pcell.fingers
    for (model, width, length), count in sorted(classes.items()):
        if count:
            raise ExtractionError(f"{abs(count)} {'more' if count > 0 else 'fewer'} {model} fingers of {width:g}/{length:g} um "
                                  f"in Magic's netlist than in the drawn PCells")

    groups = defaultdict(list)
    for finger in fingers:
        groups[finger.model, finger.width, finger.length, finger.gate, frozenset((finger.drain, finger.source)), finger.bulk].append(finger)
    drawn = defaultdict(list)
    for pcell in pcells:
        drawn[MODELS[pcell.kind], pcell.width, pcell.length, pcell.gate, pcell.sides].append(pcell)

    port = {name.lower(): name for name in ports}
    by_magic, by_layout = defaultdict(list), defaultdict(list)
    for key, members in groups.items():
        by_magic[signature(*key[:3], len(members), key[3], key[4], lambda net: port.get(net.lower()))].append(key)
    for key, members in drawn.items():
        total = sum(pcell.fingers for pcell in members)
        by_layout[signature(*key[:3], total, key[3], key[4], lambda net: port.get((names.get(net) or "").lower()))].append(key)

    assigned = {}
    for sign, keys in sorted(by_magic.items(), key=lambda item: str(item[0])):
        candidates = by_layout.pop(sign, [])
        model, width, length, count = sign[:4]
        nets = " ".join(sorted(keys[0][4])) + f" gate {keys[0][3]}"
        if len(candidates) != len(keys):
            raise ExtractionError(f"{count} {model} fingers of {width:g}/{length:g} um ({nets}) fit no drawn PCell")
        kinds = {tuple(sorted((pcell.kind, pcell.fingers) for pcell in drawn[key])) for key in candidates}
        if len(kinds) > 1:
            raise ExtractionError(f"{count} {model} fingers of {width:g}/{length:g} um ({nets}) fit PCells of {len(kinds)} kinds")
        for magic, layout in zip(sorted(keys, key=str), candidates):
            assigned[magic] = (groups[magic], drawn[layout])
    if by_layout:
        sign = next(iter(by_layout))
        raise ExtractionError(f"{len(by_layout[sign])} group of {sign[0]} PCells of {sign[1]:g}/{sign[2]:g} um has no fingers in Magic's netlist")
    return assigned


def devices(assigned):
    """one line for each PCell, with Magic's diffusion areas shared by finger count"""
    lines, count = [], Counter()
    for (model, width, length, gate, sides, bulk), (fingers, pcells) in sorted(assigned.items(), key=lambda item: item[1][0][0].name):
        area, perimeter = Counter(), Counter()
        for finger in fingers:
            area[finger.drain] += finger.areas["ad"]
            area[finger.source] += finger.areas["as"]
            perimeter[finger.drain] += finger.areas["pd"]
            perimeter[finger.source] += finger.areas["ps"]
        if len(sides) == 1:
            drain = source = next(iter(sides))
        elif bulk in sides:
            source, = sides & {bulk}
            drain, = sides - {bulk}
        elif gate in sides:
            drain, = sides & {gate}
            source, = sides - {gate}
        else:
            first = fingers[0]
            drain, source = sorted((first.drain, first.source), key=lambda net: (area[net], net == first.source))
        total = sum(pcell.fingers for pcell in pcells)
        for pcell in sorted(pcells, key=lambda item: item.where):
            share = pcell.fingers / total
            count[pcell.kind] += 1
            # shorted fingers put both sides on one net, counted twice above
            half = 0.5 if drain == source else 1
            values = [f"w={pcell.fingers * width:.6g}u", f"l={length:.6g}u", f"ng={pcell.fingers}",
                      f"ad={area[drain] * share * half:.6g}", f"as={area[source] * share * half:.6g}",
                      f"pd={perimeter[drain] * share * half:.6g}", f"ps={perimeter[source] * share * half:.6g}",
                      "pre_layout=0"] + (["rfmode=1"] if pcell.kind in RADIO else [])
            lines.append((f"X{pcell.kind}{count[pcell.kind]} {drain} {gate} {source} {bulk} {model} " + " ".join(values), pcell))
    return lines


# n-well junction

def junction_capacitance(area_um2, perimeter_um, corners, volts):
    """farads of the well junction at a reverse bias of volts"""
    total = 0.0
    for (zero, grading, potential), size in ((AREA, area_um2), (SIDE, perimeter_um), (CORNERS, CORNERS_OF_A_BOX / 4 * corners)):
        total += zero * size / (1 + volts / potential) ** grading
    return total


def well_junctions(wells, dbu, placed, substrate, volts):
    """one capacitor from each n-well that holds an RF device to the substrate"""
    lines, report = [], []
    for well in wells.each():
        inside = {line.split()[4] for line, pcell in placed if pcell.kind in RADIO and not (pcell.channels - db.Region(well)).count()}
        if not inside:
            continue
        if len(inside) > 1:
            raise ExtractionError(f"an n-well holds RF devices on the bodies {', '.join(sorted(inside))}")
        net, = inside
        area, perimeter, corners = well.area() * dbu * dbu, well.perimeter() * dbu, well.num_points()
        farads = junction_capacitance(area, perimeter, corners, volts)
        lines.append(f"Cwell{len(lines)} {net} {substrate} {farads:.6g}")
        report.append(f"n-well on {net}: {area:.2f} um2, {perimeter:.2f} um, {corners} corners, "
                      f"{farads * 1e15:.2f} fF at {volts:g} V")
    return lines, report


# the schematic's rf devices

def schematic_radio(path, cell):
    """Counter of (model, w, l, ng) of every rfmode=1 device under the cell"""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"{path}: cannot be read ({error})") from None
    bodies, current = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = bodies.setdefault(words[1].lower(), [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current.append(words)

    def count(name, depth=0):
        if name not in bodies or depth > 20:
            raise ExtractionError(f"{path}: no .subckt {name}")
        found = Counter()
        for words in bodies[name]:
            plain = [word for word in words if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            model = plain[-1].lower()
            if model in bodies:
                found += count(model, depth + 1)
            elif values.get("rfmode") == "1":
                if "w" not in values or "l" not in values:
                    raise ExtractionError(f"{path}: {words[0]} has no w or l")
                found[model, microns(values["w"]), microns(values["l"]), int(number(values.get("ng", "1")))] += int(number(values.get("m", "1")))
        return found

    return count(cell.lower())


def radio_lines(placed):
    found = Counter()
    for line, pcell in placed:
        if pcell.kind in RADIO:
            words = line.split()
            values = dict(word.split("=", 1) for word in words if "=" in word)
            found[words[5], microns(values["w"]), microns(values["l"]), int(values["ng"])] += 1
    return found


def describe(counter):
    return ", ".join(f"{count} {model} w={w:g}u l={l:g}u ng={ng}" for (model, w, l, ng), count in sorted(counter.items())) or "none"


# the whole

def extract(netlist, gds, cell, volts, schematic=None):
    ports, elements, cards = read_netlist(netlist, cell)
    fingers = fingers_of(elements, netlist)
    if not fingers:
        raise ExtractionError(f"{netlist}: no MOS finger")
    pcells, names, wells, dbu = read_pcells(gds, cell)
    placed = devices(assign(fingers, pcells, names, ports))

    substrates = {finger.bulk for finger in fingers if finger.model == MODELS["nmos"]}
    if len(substrates) != 1:
        raise ExtractionError(f"{netlist}: NMOS bodies on {len(substrates)} nets")
    junctions, report = well_junctions(wells, dbu, placed, substrates.pop(), volts)

    drawn = radio_lines(placed)
    report.append(f"RF devices as drawn: {describe(drawn)}")
    if schematic:
        wanted = schematic_radio(schematic, cell)
        report.append(f"RF devices of the schematic: {describe(wanted)}")
        if wanted != drawn:
            raise ExtractionError("the drawn RF devices differ from the schematic's")

    others = [item.text for item in elements if item.model not in MODELS.values()]
    wiring = sum(number(item.values["value"]) for item in elements if item.name[0] in "Cc" and item.nodes[0] != item.nodes[1])
    well = sum(number(line.split()[3]) for line in junctions)
    report.insert(0, f"{len(placed)} devices from {len(fingers)} fingers; wiring {wiring * 1e15:.2f} fF, "
                     f"n-well junctions {well * 1e15:.2f} fF")
    text = "\n".join([f"* {cell}, one device per drawn PCell", *cards, f".subckt {cell} {' '.join(ports)}",
                      *(line for line, _ in placed), *others, *junctions, f".ends {cell}", ""])
    return text, report


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge Magic's per-finger netlist of a cell into one device per drawn PCell.")
    parser.add_argument("netlist", help="Magic's netlist (signoff extract)")
    parser.add_argument("gds", help="the layout")
    parser.add_argument("-o", "--output", required=True, help="netlist to write")
    parser.add_argument("--cell", default="core")
    parser.add_argument("--well-bias", type=float, required=True, help="reverse bias of the n-well junctions, V")
    parser.add_argument("--schematic", help="netlist whose RF devices the drawn ones must equal")
    args = parser.parse_args(argv)
    try:
        text, report = extract(args.netlist, args.gds, args.cell, args.well_bias, args.schematic)
    except ExtractionError as error:
        print(f"extracted.py: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print("\n".join(report))
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
