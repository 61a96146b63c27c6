#!/usr/bin/env python3
"""Substrate-tie distance (LU.b) and wide-metal spacing of a GDS layout."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# gds numbers of the kit's layer properties and drc layer definitions
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# name, layer, width above, parallel run above, least space (um)
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24) for level in range(2, 6)],
    *[(f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6) for level in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    """A layout that cannot be measured."""


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: file not found")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if not head:
        raise RuleError(f"{path}: file is empty")
    # klayout also reads OASIS, DXF and CIF, so a stray text file could pass as a layout
    if head != GDS_HEADER:
        raise RuleError(f"{path}: not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot be read ({error})") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path}: holds no cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise RuleError(f"{path}: several top cells ({names}), name one with --cell")
    return layout, tops[0]


def shapes(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius):
    """Polygon inside a circle of ``radius`` dbu, off the circle by one dbu at most."""
    count = 64
    if radius > 1:
        count = max(count, math.ceil(math.pi / math.acos(1 - 1 / radius)))
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                       round(radius * math.sin(2 * math.pi * k / count))) for k in range(count)]
    return db.Polygon(points)


def tie_distance(layout, cell):
    """Largest distance in um from a point of N+ outside a well to the nearest substrate tie."""
    activ = shapes(layout, cell, "Activ")
    p_select = shapes(layout, cell, "pSD")

    # as in the deck, pwell is all but NWell and PWell block, N+ is Activ outside
    # pSD and nSD block, and a tie is P+ Activ in pwell. The deck never reads the
    # nSD drawing layer. The 1 nm rim that it cuts out of pwell around DigiSub is
    # left out here.
    extent = db.Region(cell.bbox())
    pwell = extent - shapes(layout, cell, "NWell") - shapes(layout, cell, "PWell.block")
    n_plus = (activ - p_select - shapes(layout, cell, "nSD.block")) & pwell
    ties = activ & p_select & pwell
    if n_plus.is_empty():
        raise RuleError(f"cell {cell.name} has no N+ area outside a well")
    if ties.is_empty():
        raise RuleError(f"cell {cell.name} has N+ areas outside a well but no substrate tie")

    # the deck flags an N+ polygon only when none of it lies within 20 um of a tie
    # grown in octagon steps, so a long strip passes there with its far end out of
    # reach. Here the ties grow by a true disc until they cover every point of N+,
    # and bisection finds that radius to one dbu.
    reach = (n_plus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(reach.width(), reach.height()))
    while high - low > 1:
        middle = (low + high) // 2
        if (n_plus - ties.minkowski_sum(disc(middle))).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu


def wide_spacing_violations(layout, cell):
    """Violations of the wide-line spacing rules, one for each merged marker of a rule."""
    dbu = layout.dbu
    total = 0
    for _, layer, width, run, space in WIDE_SPACING:
        metal = shapes(layout, cell, layer)
        wide = metal
        # the deck leaves inductor turns out of the wide TopMetal2, and runs TM2.bR
        # among its recommended rules alone
        if layer == "TopMetal2":
            wide = metal - shapes(layout, cell, "IND")
        half = round(width / 2 / dbu)
        wide = wide.sized(-half).sized(half)
        # the deck's check is shielded, and there the coinciding edges of two
        # wide lines hide the gap between them, so this one is transparent.
        # Both directions of a gap then give a marker, merged into one.
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian,
                                       None, round(run / dbu) + 1, None, False)
        total += pairs.polygons(1).merged().count()
    return total


def check_ports(cell, netlist):
    """Fail unless every port of the cell's .subckt in ``netlist`` is a text in the top cell."""
    path = Path(netlist)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RuleError(f"{path}: cannot be read ({error})") from None
    ports = None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell.name:
            ports = [field for field in fields[2:] if "=" not in field]
    if ports is None:
        raise RuleError(f"{path}: no .subckt {cell.name}")
    layout = cell.layout()
    labels = {shape.text_string for index in layout.layer_indexes()
              for shape in cell.shapes(index).each() if shape.is_text()}
    missing = [port for port in ports if port not in labels]
    if missing:
        raise RuleError(f"cell {cell.name} has no label for port {', '.join(missing)} of {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Print the substrate-tie distance and the wide-metal spacing violations of a GDS.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="top cell (default: the single top cell)")
    parser.add_argument("--netlist", help="netlist of the cell, whose ports must be labelled in the GDS")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
        if args.netlist:
            check_ports(cell, args.netlist)
        distance = tie_distance(layout, cell)
        violations = wide_spacing_violations(layout, cell)
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1

    print(f"tie_distance_max_um = {distance:.2f}")
    print(f"wide_spacing_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
