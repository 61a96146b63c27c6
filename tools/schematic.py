#!/usr/bin/env python3
"""Write the xschem schematic and symbol of a cell from its SPICE source."""

import argparse
import itertools
import math
import os
import re
import sys
import tempfile
import textwrap

XSCHEM_HEADER = "v {xschem version=3.4.7 file_version=1.2}\n"
NAME_PATTERN = re.compile(r"[A-Za-z0-9_]+$")
VALUE_PATTERN = re.compile(r"[A-Za-z0-9_.+-]+$")
COIL_CELL = "coil"

# grid and text sizes in xschem units, a character being about 28 units
# wide per unit of text size
GRID = 10
PORT_PITCH = 40
CELL_PIN_PITCH = 20
CHAR_WIDTH = 28
LABEL_SIZE = 0.33
LABEL_HEIGHT = 20
REASON_SIZE = 0.3
REASON_LINE = 16
REASON_COLUMNS = 40
GAP = 60


class SourceError(Exception):
    pass


# pins are in pin list order, each with the end of its lead and the side
# its net label reads to, and box is what the symbol and its texts cover
class Kind:
    def __init__(self, symbol, pins, params, box, prefix="", model=None,
                 body=False):
        self.symbol = symbol
        self.pins = pins
        self.params = params
        self.box = box
        self.prefix = prefix
        self.model = model
        self.body = body


MOS_PARAMS = {"w": "w", "l": "l", "ng": "ng", "m": "m"}
MOS_BOX = (-30, -40, 110, 45)

# the bulk lead runs past the size texts of the kit's MOS symbols
KINDS = {
    "sg13_lv_nmos": Kind(
        "sg13g2_pr/sg13_lv_nmos.sym",
        [("D", 20, -30, 20, -60, "right"), ("G", -20, 0, -40, 0, "left"),
         ("S", 20, 30, 20, 60, "right"), ("B", 20, 0, 110, 0, "right")],
        MOS_PARAMS, MOS_BOX, prefix="X", model="sg13_lv_nmos"),
    "sg13_lv_pmos": Kind(
        "sg13g2_pr/sg13_lv_pmos.sym",
        [("D", 20, 30, 20, 60, "right"), ("G", -20, 0, -40, 0, "left"),
         ("S", 20, -30, 20, -60, "right"), ("B", 20, 0, 110, 0, "right")],
        MOS_PARAMS, MOS_BOX, prefix="X", model="sg13_lv_pmos"),
    "cap_cmim": Kind(
        "sg13g2_pr/cap_cmim.sym",
        [("c0", 0, -30, 0, -60, "right"), ("c1", 0, 30, 0, 60, "right")],
        {"w": "w", "l": "l", "m": "m"}, (-60, -40, 100, 40), prefix="X",
        model="cap_cmim"),
    "rppd": Kind(
        "sg13g2_pr/rppd.sym",
        [("P", 0, -30, 0, -60, "right"), ("M", 0, 30, 0, 60, "right")],
        {"w": "w", "l": "l", "m": "m", "b": "b"}, (-30, -40, 110, 45),
        prefix="X", model="rppd", body=True),
    "cparasitic": Kind(
        "sg13g2_pr/cap_cpara.sym",
        [("c0", 0, -30, 0, -60, "right"), ("c1", 0, 30, 0, 60, "right")],
        {"c": "C"}, (-20, -40, 80, 40), prefix="X", model="cparasitic"),
    COIL_CELL: Kind(
        "coil.sym",
        [("A", 0, -30, 0, -60, "right"), ("B", 0, 30, 0, 60, "right")],
        {"l": "l"}, (-20, -40, 60, 40)),
}


class Element:
    def __init__(self, name, nodes, model, params, reason, line):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.params = params
        self.reason = reason
        self.line = line


class Cell:
    def __init__(self, name, ports, elements, path):
        self.name = name
        self.ports = ports
        self.elements = elements
        self.path = path


# source parsing

def parse_source(path):
    with open(path, encoding="utf-8") as handle:
        lines = handle.read().splitlines()

    def fail(line_number, message):
        raise SourceError(f"{path}:{line_number}: {message}")

    name = None
    ports = []
    elements = []
    ended = False
    for line_number, raw in enumerate(lines, 1):
        text, _, reason = raw.partition(";")
        text = text.strip()
        reason = " ".join(reason.split())
        if not text:
            if reason:
                fail(line_number, "a comment must follow an element")
            continue
        if text.startswith("*"):
            continue
        if ended:
            fail(line_number, "text after .ends")
        text = re.sub(r"\s*=\s*", "=", text)
        tokens = text.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if name is not None:
                fail(line_number, "only one .subckt is allowed")
            if len(tokens) < 2:
                fail(line_number, ".subckt without a name")
            name = tokens[1]
            ports = tokens[2:]
            for port in [name] + ports:
                if "=" in port or not NAME_PATTERN.match(port):
                    fail(line_number,
                         f"unsupported name or parameter '{port}'")
            if len(set(ports)) != len(ports):
                fail(line_number, "a port is listed twice")
            continue
        if name is None:
            fail(line_number, "element before .subckt")
        if keyword == ".ends":
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != name):
                fail(line_number, f".ends does not close {name}")
            ended = True
            continue
        if keyword.startswith(".") or keyword.startswith("+"):
            fail(line_number, f"unsupported line '{tokens[0]}'")
        elements.append(parse_element(tokens, reason, line_number, fail))
    if name is None:
        raise SourceError(f"{path}: no .subckt")
    if not ended:
        raise SourceError(f"{path}: no .ends")
    if not elements:
        raise SourceError(f"{path}: {name} holds no element")
    seen = set()
    for element in elements:
        key = element.name.lower()
        if key in seen:
            fail(element.line, f"element {element.name} appears twice")
        seen.add(key)
    return Cell(name, ports, elements, path)


def parse_element(tokens, reason, line_number, fail):
    name = tokens[0]
    if not name[:1] in "xX" or len(name) < 2 or not NAME_PATTERN.match(name):
        fail(line_number,
             f"element '{name}' is not a subcircuit instance (X...)")
    positional = []
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            key = key.lower()
            if not NAME_PATTERN.match(key) or not VALUE_PATTERN.match(value):
                fail(line_number, f"unsupported parameter '{token}'")
            if key in params:
                fail(line_number, f"parameter {key} given twice")
            params[key] = value
        elif params:
            fail(line_number, f"node or model '{token}' after a parameter")
        else:
            if not NAME_PATTERN.match(token):
                fail(line_number, f"unsupported node name '{token}'")
            positional.append(token)
    if len(positional) < 2:
        fail(line_number, f"{name} has no node or no model")
    nodes, model = positional[:-1], positional[-1]
    kind = KINDS.get(model.lower())
    if kind:
        model = model.lower()
        pin_count = len(kind.pins) + (1 if kind.body else 0)
        if len(nodes) != pin_count:
            fail(line_number, f"{name}: {model} takes {pin_count} nodes, "
                 f"not {len(nodes)}")
        missing = sorted(set(kind.params) - set(params))
        extra = sorted(set(params) - set(kind.params))
        if missing:
            fail(line_number, f"{name}: missing {', '.join(missing)}")
        if extra:
            fail(line_number, f"{name}: {model} has no parameter "
                 f"{', '.join(extra)}")
        for key, value in params.items():
            try:
                spice_number(value)
            except ValueError:
                fail(line_number, f"{name}: {key}={value} is not a number")
        if params.get("m", "1") != "1":
            fail(line_number,
                 f"{name}: m must be 1, repeat the instance instead")
    elif params:
        fail(line_number, f"{name}: a cell instance takes no parameter")
    return Element(name, nodes, model, params, reason, line_number)


def load_children(cell):
    folder = os.path.dirname(cell.path) or "."
    children = {}
    for element in cell.elements:
        if element.model in KINDS or element.model in children:
            continue
        if element.model == cell.name:
            raise SourceError(f"{cell.path}:{element.line}: "
                              f"{cell.name} instantiates itself")
        child_path = os.path.join(folder, element.model + ".cir")
        if not os.path.exists(child_path):
            raise SourceError(f"{cell.path}:{element.line}: unknown model "
                              f"or cell '{element.model}' (no {child_path})")
        children[element.model] = parse_source(child_path)
    for element in cell.elements:
        child = children.get(element.model)
        if child and len(element.nodes) != len(child.ports):
            raise SourceError(
                f"{cell.path}:{element.line}: {element.name} has "
                f"{len(element.nodes)} nodes, {child.name} has "
                f"{len(child.ports)} ports")
    return children


# port directions follow the port names

OUTPUT_WORD = re.compile(r"(rf|v|i)?out(put)?[pn]?$")
INPUT_WORD = re.compile(r"(rf|v|i)?in(put)?[pn]?$")


def port_direction(port):
    words = port.lower().split("_")
    if OUTPUT_WORD.match(words[0]) or OUTPUT_WORD.match(words[-1]):
        return "out"
    if INPUT_WORD.match(words[0]) or INPUT_WORD.match(words[-1]):
        return "in"
    return "inout"


# xschem text helpers

def escape(string):
    return re.sub(r"([\\{}])", r"\\\1", string)


def quote(value):
    if re.search(r'[\s"]', value):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    return value


def number(value):
    value = round(value, 4)
    if value == int(value):
        return str(int(value))
    return f"{value:g}"


def snap(value):
    return int(math.ceil(value / GRID)) * GRID


def text(string, x, y, size, flip=0, props=""):
    return (f"T {{{escape(string)}}} {number(x)} {number(y)} 0 {flip} "
            f"{size} {size} {{{props}}}\n")


def instance(symbol, x, y, flip, properties):
    body = " ".join(f"{key}={quote(value)}" for key, value in properties)
    return f"C {{{symbol}}} {number(x)} {number(y)} 0 {flip} {{{body}}}\n"


def segment(kind, x1, y1, x2, y2, props):
    # xschem saves the left (or upper) end first
    (x1, y1), (x2, y2) = sorted([(x1, y1), (x2, y2)])
    return (f"{kind} {number(x1)} {number(y1)} {number(x2)} {number(y2)} "
            f"{{{props}}}\n")


def text_width(string, size):
    return len(string) * CHAR_WIDTH * size


# sizes in SPICE notation

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(value):
    match = re.fullmatch(
        r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*",
        value.lower())
    if not match:
        raise ValueError(value)
    return float(match.group(1)) * SCALE.get(match.group(2), 1)


def engineering(value):
    for suffix, scale in (("M", 1e6), ("k", 1e3)):
        if abs(value) >= scale:
            return f"{value / scale:.3g}{suffix}"
    return f"{value:.3g}"


# xschem 3.4.7 cannot evaluate the expr_eng() default value of the kit's
# rppd symbol, so the resistance it shows is worked out here by the same
# formula
def rppd_resistance(params):
    width = spice_number(params["w"])
    length = spice_number(params["l"])
    bends = spice_number(params["b"])
    count = spice_number(params["m"])
    ohms = (70.0e-6 / width + 260.0 * ((bends + 1) * length
            + (1.081 * (width + 6.0e-9) + 0.18e-6) * bends)
            / (width + 6.0e-9)) / count
    return engineering(ohms)


# project cell symbols

def box_sides(ports):
    left = [port for port in ports if port_direction(port) != "out"]
    right = [port for port in ports if port_direction(port) == "out"]
    if not left or not right:
        half = (len(ports) + 1) // 2
        left, right = ports[:half], ports[half:]
    return left, right


def box_geometry(ports):
    left, right = box_sides(ports)
    rows = max(len(left), len(right), 1)
    widest = (max((len(port) for port in left), default=0)
              + max((len(port) for port in right), default=0))
    half_width = snap(max(80, widest * CHAR_WIDTH * 0.2 + 40) / 2)
    half_height = snap((rows + 1) * CELL_PIN_PITCH / 2)
    pins = {}
    for side, names in ((-1, left), (1, right)):
        top = -((len(names) - 1) * CELL_PIN_PITCH // 2) // GRID * GRID
        for index, port in enumerate(names):
            pins[port] = (side * (half_width + 20),
                          top + index * CELL_PIN_PITCH,
                          "left" if side < 0 else "right")
    return half_width, half_height, pins


def write_symbol(cell):
    half_width, half_height, pins = box_geometry(cell.ports)
    w, h = half_width, half_height
    out = [XSCHEM_HEADER, "G {}\n",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\n'
           'template="name=X1"\n}\n',
           "V {}\nS {}\nE {}\n",
           segment("L 4", -w, -h, w, -h, ""),
           segment("L 4", w, -h, w, h, ""),
           segment("L 4", w, h, -w, h, ""),
           segment("L 4", -w, h, -w, -h, "")]
    for port in cell.ports:
        x, y, side = pins[port]
        edge = -w if side == "left" else w
        out.append(segment("L 4", x, y, edge, y, ""))
    for port in cell.ports:
        x, y, side = pins[port]
        out.append(f"B 5 {number(x - 2.5)} {number(y - 2.5)} "
                   f"{number(x + 2.5)} {number(y + 2.5)} "
                   f"{{name={port} dir={port_direction(port)}}}\n")
    for port in cell.ports:
        x, y, side = pins[port]
        if side == "left":
            out.append(text(port, -w + 5, y - 6, 0.2))
        else:
            out.append(text(port, w - 5, y - 6, 0.2, flip=1))
    out.append(text("@symname", -w, -h - 20, 0.25))
    out.append(text("@name", -w, -h - 40, 0.25))
    return "".join(out)


def write_coil_symbol():
    out = [XSCHEM_HEADER, "G {}\n",
           "K {type=primitive\n"
           'format="@name @pinlist coil l=@l"\n'
           'template="name=XL1 l=1n"\n}\n',
           "V {}\nS {}\nE {}\n",
           "L 4 0 -30 0 -20 {}\n",
           "L 4 0 20 0 30 {}\n"]
    for index in range(4):
        out.append(f"A 4 0 {-15 + index * 10} 5 90 180 {{}}\n")
    out += ["B 5 -2.5 -32.5 2.5 -27.5 {name=A dir=inout}\n",
            "B 5 -2.5 27.5 2.5 32.5 {name=B dir=inout}\n",
            text("@name", 15, -28.75, 0.2),
            text("coil", 15, -11.25, 0.2),
            text("l=@l", 15, 6.25, 0.2, props="layer=13")]
    return "".join(out)


# schematic layout

def element_shape(element, children):
    kind = KINDS.get(element.model)
    if element.model == "cap_cmim":
        return kind.pins, cmim_box(kind.box, element.params)
    if kind:
        return kind.pins, kind.box
    child = children[element.model]
    half_width, half_height, positions = box_geometry(child.ports)
    pins = []
    for port in child.ports:
        x, y, side = positions[port]
        step = -20 if side == "left" else 20
        pins.append((port, x, y, x + step, y, side))
    return pins, (-half_width, -half_height - 50, half_width, half_height)


# the kit's MIM symbol prints its capacitance left of the plates with Tcl
# expr, which leaves the formula as it is when a size has a SPICE suffix
def cmim_box(box, params):
    try:
        area = (float(params["m"]) * float(params["w"]) * float(params["l"]))
        shown = f"C={area * 1.5e-3:.4g}"
    except ValueError:
        shown = (f"C={{{params['m']} * ({params['w']} * {params['l']} * "
                 f"1.5e-3 + 2*( {params['w']} + {params['l']} ) * 40e-12)}}")
    return (min(box[0], -10 - text_width(shown, 0.2)),) + box[1:]


def label_box(x, y, side, net):
    length = text_width(net, LABEL_SIZE) + 10
    if side == "left":
        return (x - length, y - LABEL_HEIGHT, x, y + 5)
    return (x, y - LABEL_HEIGHT, x + length, y + 5)


def element_bounds(element, pins, box):
    left, top, right, bottom = box
    for (pin, x, y, end_x, end_y, side), net in zip(pins, element.nodes):
        label = label_box(end_x, end_y, side, net)
        left = min(left, label[0])
        top = min(top, label[1])
        right = max(right, label[2])
        bottom = max(bottom, label[3])
    return left, top, right, bottom


def element_properties(element):
    kind = KINDS.get(element.model)
    if not kind:
        return [("name", element.name)]
    if kind.prefix:
        properties = [("name", element.name[len(kind.prefix):]),
                      ("spiceprefix", kind.prefix)]
    else:
        properties = [("name", element.name)]
    if kind.model:
        properties.append(("model", kind.model))
    for key, attribute in kind.params.items():
        properties.append((attribute, element.params[key]))
    if kind.body:
        properties.append(("body", element.nodes[-1]))
    if element.model == "rppd":
        properties.append(("value", rppd_resistance(element.params)))
    return properties


def reason_lines(reason):
    return textwrap.wrap(reason, REASON_COLUMNS) if reason else []


def fresh_names(prefix, taken):
    return (f"{prefix}{count}" for count in itertools.count(1)
            if f"{prefix}{count}" not in taken)


def write_schematic(cell, children, source_name):
    shapes = [element_shape(element, children) for element in cell.elements]
    bounds = [element_bounds(element, pins, box)
              for element, (pins, box) in zip(cell.elements, shapes)]
    reasons = [reason_lines(element.reason) for element in cell.elements]

    # every grid cell fits the largest element with its reason below
    width = 0
    height = 0
    for (left, top, right, bottom), lines in zip(bounds, reasons):
        reason_width = max((text_width(line, REASON_SIZE) for line in lines),
                           default=0)
        width = max(width, right - left, reason_width)
        height = max(height, bottom - top + 20 + len(lines) * REASON_LINE)
    width = snap(width + GAP)
    height = snap(height + GAP)
    columns = max(1, math.ceil(math.sqrt(len(cell.elements))))
    origin_x = 80

    texts = [text(f"{cell.name}, generated by tools/schematic.py from "
                  f"{source_name}: edit the source, not this schematic",
                  -40, -90, 0.4)]
    wires = []
    instances = []

    # instance names of pins and labels must not clash with the elements
    device_names = [element_properties(element)[0][1]
                    for element in cell.elements]
    taken = {name.lower() for name in device_names}
    if len(taken) != len(device_names):
        raise SourceError(f"{cell.path}: two elements share an instance "
                          "name in the schematic")
    port_names = fresh_names("p", taken)

    # ports, inputs on the left and outputs on the right
    inputs = [port for port in cell.ports if port_direction(port) != "out"]
    outputs = [port for port in cell.ports if port_direction(port) == "out"]
    for index, port in enumerate(inputs):
        symbol = "ipin.sym" if port_direction(port) == "in" else "iopin.sym"
        flip = 0 if symbol == "ipin.sym" else 1
        instances.append(instance(symbol, 0, index * PORT_PITCH, flip,
                                  [("name", next(port_names)),
                                   ("lab", port)]))
    for index, port in enumerate(outputs):
        instances.append(instance("opin.sym", origin_x + columns * width,
                                  index * PORT_PITCH, 0,
                                  [("name", next(port_names)),
                                   ("lab", port)]))

    # elements row by row, each pin led out to a net label
    label_names = fresh_names("l", taken)
    for index, element in enumerate(cell.elements):
        pins, _ = shapes[index]
        left, top, right, bottom = bounds[index]
        row, column = divmod(index, columns)
        x = snap(origin_x + column * width - left)
        y = snap(row * height - top)
        kind = KINDS.get(element.model)
        symbol = kind.symbol if kind else element.model + ".sym"
        instances.append(instance(symbol, x, y, 0,
                                  element_properties(element)))
        for (pin, pin_x, pin_y, end_x, end_y, side), net in zip(
                pins, element.nodes):
            wires.append(segment("N", x + pin_x, y + pin_y, x + end_x,
                                 y + end_y, f"lab={net}"))
            flip = 0 if side == "left" else 1
            instances.append(instance("lab_pin.sym", x + end_x, y + end_y,
                                      flip,
                                      [("name", next(label_names)),
                                       ("sig_type", "std_logic"),
                                       ("lab", net)]))
        if reasons[index]:
            texts.append(text("\n".join(reasons[index]), snap(x + left),
                              snap(y + bottom + 20), REASON_SIZE,
                              props="layer=8"))

    # texts, wires and instances, in the order xschem saves them
    return "".join([XSCHEM_HEADER, "G {}\nK {}\nV {}\nS {}\nE {}\n"]
                   + texts + wires + instances)


# output

def write_file(path, content):
    folder = os.path.dirname(path) or "."
    os.makedirs(folder, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", dir=folder, delete=False,
                                     encoding="utf-8", newline="\n",
                                     prefix=".tmp-") as handle:
        handle.write(content)
    os.chmod(handle.name, 0o644)
    os.replace(handle.name, path)


def render(source, output_folder=None):
    cell = parse_source(source)
    stem = os.path.splitext(os.path.basename(source))[0]
    if stem != cell.name:
        raise SourceError(f"{source}: file name and .subckt {cell.name} "
                          "differ")
    children = load_children(cell)
    folder = os.path.dirname(source) if output_folder is None \
        else output_folder
    files = {
        os.path.join(folder, cell.name + ".sch"):
            write_schematic(cell, children, os.path.basename(source)),
        os.path.join(folder, cell.name + ".sym"): write_symbol(cell),
    }
    sources = [source] + [child.path for child in children.values()]
    return files, sources


def generate(source, output_folder=None, depfile=None):
    files, sources = render(source, output_folder)
    for path, text in files.items():
        write_file(path, text)
    if depfile:
        # an empty rule per source keeps make going when a cell is removed
        rules = [f"{' '.join(files)}: {' '.join(sources)}\n"]
        rules += [f"{path}:\n" for path in sources[1:]]
        write_file(depfile, "".join(rules))
    return list(files)


def stale(files):
    changed = []
    for path, text in files.items():
        try:
            with open(path, encoding="utf-8", newline="") as handle:
                if handle.read() == text:
                    continue
        except FileNotFoundError:
            pass
        changed.append(path)
    return changed


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sources", nargs="*", metavar="NAME.cir",
                        help="cell source")
    parser.add_argument("-o", "--output", help="folder for NAME.sch and "
                        "NAME.sym (default: beside the source)")
    parser.add_argument("--depfile", help="write a make dependency line "
                        "(one source only)")
    parser.add_argument("--coil-symbol", metavar="PATH",
                        help="write the coil symbol to PATH")
    parser.add_argument("--check", action="store_true",
                        help="write nothing, fail if a file on disk differs")
    arguments = parser.parse_args()
    if not arguments.sources and not arguments.coil_symbol:
        parser.error("give a source or --coil-symbol")
    if arguments.depfile and len(arguments.sources) != 1:
        parser.error("--depfile takes exactly one source")
    try:
        if arguments.check:
            files = {}
            if arguments.coil_symbol:
                files[arguments.coil_symbol] = write_coil_symbol()
            for source in arguments.sources:
                files.update(render(source, arguments.output)[0])
            changed = stale(files)
            for path in changed:
                print(f"schematic.py: {path} is not what {source_of(path)} "
                      "gives, regenerate it", file=sys.stderr)
            return 1 if changed else 0
        if arguments.coil_symbol:
            write_file(arguments.coil_symbol, write_coil_symbol())
        for source in arguments.sources:
            generate(source, arguments.output, arguments.depfile)
    except (SourceError, OSError) as error:
        print(f"schematic.py: {error}", file=sys.stderr)
        return 1
    return 0


def source_of(path):
    if os.path.basename(path) == COIL_CELL + ".sym":
        return "tools/schematic.py"
    return os.path.splitext(path)[0] + ".cir"


if __name__ == "__main__":
    sys.exit(main())
