import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "layout" / "rules.py"

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}


def draw(path, shapes, top="core"):
    """Write boxes (layer, x0, y0, x1, y1) in um, or (layer, polygon)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, *geometry in shapes:
        shape = geometry[0] if len(geometry) == 1 else db.DBox(*geometry)
        cell.shapes(layout.layer(*layer)).insert(shape)
    layout.write(str(path))
    return path


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True, timeout=300)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2, result.stdout
    distance = re.fullmatch(r"tie_distance_max_um = (\d+\.\d\d)", lines[0])
    count = re.fullmatch(r"wide_spacing_violations = (\d+)", lines[1])
    assert distance and count, result.stdout
    return float(distance[1]), int(count[1])


def assert_fails(result, *words):
    assert result.returncode != 0
    assert "=" not in result.stdout, result.stdout
    for word in words:
        assert word in result.stderr, result.stderr


def tie(x0, y0, x1, y1):
    return [(ACTIV, x0, y0, x1, y1), (PSD, x0, y0, x1, y1)]


def n_plus(x0, y0, x1, y1):
    return [(ACTIV, x0, y0, x1, y1)]


# one N+ area 5 um from a tie, far below the metal of the spacing cases
FEOL = tie(0, -100, 2, -98) + n_plus(5, -100, 7, -98)


# substrate-tie distance

@pytest.mark.parametrize("far_end", [19.0, 21.0])
def test_distance_along_a_strip(tmp_path, far_end):
    gds = draw(tmp_path / "strip.gds", tie(0, 0, 2, 2) + n_plus(10, 0, 2 + far_end, 2))
    distance, count = figures_of(run(gds))
    assert distance == pytest.approx(far_end, abs=0.05)
    assert count == 0


@pytest.mark.parametrize("target", [19.0, 21.0])
def test_distance_is_euclidean(tmp_path, target):
    # the far corner lies diagonally off the tie's corner, where a Manhattan
    # distance would read 1.41 times as much and a square one 0.71 times
    offset = round(target / math.sqrt(2), 3)
    gds = draw(tmp_path / "diagonal.gds", tie(0, 0, 2, 2) + n_plus(12, 12, 2 + offset, 2 + offset))
    distance, _ = figures_of(run(gds))
    assert distance == pytest.approx(target, abs=0.05)


def test_farthest_point_inside_an_edge(tmp_path):
    # ties on both sides: every corner is 1 um from a tie, the middle 15 um
    shapes = tie(0, 0, 2, 10) + tie(32, 0, 34, 10) + n_plus(3, 0, 31, 10)
    distance, _ = figures_of(run(draw(tmp_path / "between.gds", shapes)))
    assert distance == pytest.approx(15.0, abs=0.05)


def test_tie_ring(tmp_path):
    # a 2 um ring with a 40 um square opening around a small N+ area
    ring = db.DPolygon(db.DBox(-22, -22, 22, 22))
    ring.insert_hole(db.DBox(-20, -20, 20, 20))
    shapes = [(ACTIV, ring), (PSD, ring)] + n_plus(-0.5, -0.5, 0.5, 0.5)
    distance, _ = figures_of(run(draw(tmp_path / "ring.gds", shapes)))
    assert distance == pytest.approx(20.0, abs=0.05)


def test_only_n_plus_outside_wells_and_ties_in_pwell_count(tmp_path):
    shapes = tie(0, 0, 2, 2) + n_plus(10, 0, 21, 2)
    # N+ in NWell, under PWell block and under nSD block is no N+ of the rule
    shapes += n_plus(100, 0, 110, 2) + [(NWELL, 99, -1, 111, 3)]
    shapes += n_plus(0, 60, 10, 62) + [(PWELL_BLOCK, -1, 59, 11, 63)]
    shapes += n_plus(0, -60, 10, -62) + [(NSD_BLOCK, -1, -63, 11, -59)]
    # P+ in NWell beside the far end is no tie
    shapes += tie(23, 0, 25, 2) + [(NWELL, 22, -1, 26, 3)]
    distance, _ = figures_of(run(draw(tmp_path / "wells.gds", shapes)))
    assert distance == pytest.approx(19.0, abs=0.05)


def test_no_n_plus_fails(tmp_path):
    shapes = tie(0, 0, 2, 2) + n_plus(10, 0, 20, 2) + [(NWELL, 9, -1, 21, 3)]
    assert_fails(run(draw(tmp_path / "nwell.gds", shapes)), "no N+")


def test_no_tie_fails(tmp_path):
    shapes = n_plus(10, 0, 20, 2) + tie(30, 0, 32, 2) + [(NWELL, 29, -1, 33, 3)]
    assert_fails(run(draw(tmp_path / "untied.gds", shapes)), "no substrate tie")


# wide-line spacing: layer, width above, run above, space, narrow neighbour

RULES = [("Metal1", 0.3, 1.0, 0.22, 0.16), ("Metal1", 10.0, 10.0, 0.6, 0.16)]
RULES += [(f"Metal{level}", 0.39, 1.0, 0.24, 0.2) for level in range(2, 6)]
RULES += [(f"Metal{level}", 10.0, 10.0, 0.6, 0.2) for level in range(2, 6)]
RULES += [("TopMetal2", 5.0, 50.0, 5.0, 2.0)]
RULE_IDS = [f"{layer}-{width:g}" for layer, width, *_ in RULES]


def line_pair(layer, width, run, space, narrow):
    """A wide line and a narrow one above it, side by side over the run."""
    metal = METALS[layer]
    return [(metal, 0, 0, run, width), (metal, 0, width + space, run, width + space + narrow)]


def violations(tmp_path, shapes):
    return figures_of(run(draw(tmp_path / "metal.gds", FEOL + shapes)))[1]


@pytest.mark.parametrize("layer, width, length, space, narrow", RULES, ids=RULE_IDS)
@pytest.mark.parametrize("gap, expected", [(-0.01, 1), (0.0, 0)], ids=["inside", "outside"])
def test_space_threshold(tmp_path, layer, width, length, space, narrow, gap, expected):
    shapes = line_pair(layer, width + 0.01, length + 0.01, space + gap, narrow)
    assert violations(tmp_path, shapes) == expected


@pytest.mark.parametrize("layer, width, length, space, narrow", RULES, ids=RULE_IDS)
@pytest.mark.parametrize("extra, expected", [(0.01, 1), (-0.01, 0)], ids=["above", "below"])
def test_run_threshold(tmp_path, layer, width, length, space, narrow, extra, expected):
    shapes = line_pair(layer, width + 0.01, length + extra, space - 0.01, narrow)
    assert violations(tmp_path, shapes) == expected


@pytest.mark.parametrize("layer, width, length, space, narrow", RULES, ids=RULE_IDS)
@pytest.mark.parametrize("extra, expected", [(0.01, 1), (-0.01, 0)], ids=["above", "below"])
def test_width_threshold(tmp_path, layer, width, length, space, narrow, extra, expected):
    shapes = line_pair(layer, width + extra, length + 0.01, space - 0.01, narrow)
    assert violations(tmp_path, shapes) == expected


def test_gap_between_two_wide_lines_counts_once(tmp_path):
    metal = METALS["Metal2"]
    shapes = [(metal, 0, 0, 5, 1), (metal, 0, 1.2, 5, 2.2)]
    assert violations(tmp_path, shapes) == 1


def test_violations_add_up_over_rules(tmp_path):
    # two gaps on Metal1, one on Metal3 (0.6 um rule) and one on TopMetal2
    shapes = line_pair("Metal1", 0.5, 2, 0.2, 0.16)
    shapes += [(METALS["Metal1"], 0, -0.36, 2, -0.2)]
    shapes += line_pair("Metal3", 12, 12, 0.5, 0.2)
    shapes += line_pair("TopMetal2", 6, 60, 4, 2)
    assert violations(tmp_path, shapes) == 4


def test_inductor_turns_are_not_wide(tmp_path):
    shapes = line_pair("TopMetal2", 6, 60, 4, 2)
    assert violations(tmp_path, shapes) == 1
    assert violations(tmp_path, shapes + [(IND, -1, -1, 61, 7)]) == 0


# files that cannot be measured

def test_missing_file_fails(tmp_path):
    assert_fails(run(tmp_path / "absent.gds"), "absent.gds", "not found")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert_fails(run(path), "empty")


def test_layout_without_cells_fails(tmp_path):
    path = tmp_path / "nocell.gds"
    db.Layout().write(str(path))
    assert_fails(run(path), "no cell")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("Error: no such cell\n" * 20)
    assert_fails(run(path), "garbled.gds", "not a GDS")


def test_truncated_file_fails(tmp_path):
    whole = draw(tmp_path / "whole.gds", FEOL + line_pair("Metal1", 0.5, 2, 0.2, 0.16)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    assert_fails(run(path), "truncated.gds")


def test_corrupt_records_fail(tmp_path):
    whole = draw(tmp_path / "whole.gds", FEOL).read_bytes()
    path = tmp_path / "corrupt.gds"
    path.write_bytes(whole[:40] + b"\x12\x34\x56\x78" * 32 + whole[40:])
    assert_fails(run(path), "corrupt.gds")


def test_top_cell_by_name(tmp_path):
    gds = draw(tmp_path / "named.gds", tie(0, 0, 2, 2) + n_plus(10, 0, 21, 2), top="input_stage")
    distance, _ = figures_of(run(gds, "--cell", "input_stage"))
    assert distance == pytest.approx(19.0, abs=0.05)
    assert_fails(run(gds, "--cell", "core"), "no cell core")


def test_several_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, far_end in (("first", 19.0), ("second", 21.0)):
        cell = layout.create_cell(name)
        for layer, *box in tie(0, 0, 2, 2) + n_plus(10, 0, 2 + far_end, 2):
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert_fails(run(path), "several top cells", "--cell")
    assert figures_of(run(path, "--cell", "second"))[0] == pytest.approx(21.0, abs=0.05)


def test_hierarchy_is_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    child = layout.create_cell("tap")
    for layer, *box in tie(0, 0, 2, 2):
        child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(30, 0))))
    top.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 11, 2))
    path = tmp_path / "hierarchy.gds"
    layout.write(str(path))
    distance, _ = figures_of(run(path))
    assert distance == pytest.approx(30.0, abs=0.05)


def test_layers_match_kit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    properties = (kit / "sg13g2.lyp").read_text()
    sources = dict(re.findall(r"<name>(\S+)</name>\s*<source>(\d+/\d+)</source>", properties))
    expected = {"Activ.drawing": ACTIV, "nSD.block": NSD_BLOCK, "pSD.drawing": PSD,
                "NWell.drawing": NWELL, "PWell.block": PWELL_BLOCK, "IND.drawing": IND}
    expected.update({f"{name}.drawing": numbers for name, numbers in METALS.items()})
    for name, numbers in expected.items():
        assert sources[name] == "{}/{}".format(*numbers), name

    sys.path.insert(0, str(SCRIPT.parent))
    try:
        import rules
    finally:
        sys.path.pop(0)
    assert rules.LAYERS == {"Activ": ACTIV, "nSD.block": NSD_BLOCK, "pSD": PSD, "NWell": NWELL,
                            "PWell.block": PWELL_BLOCK, "IND": IND, **METALS}

    rules_json = (kit / "drc" / "rule_decks" / "sg13g2_tech_default.json").read_text()
    for key, value in [("LU_b", 20.0), ("M1_e", 0.22), ("M1_e_w", 0.3), ("M1_e_cr", 1.0),
                       ("M1_f", 0.6), ("M1_f_w", 10.0), ("M1_f_cr", 10.0), ("Mn_e", 0.24),
                       ("Mn_e_w", 0.39), ("Mn_e_cr", 1.0), ("Mn_f", 0.6), ("Mn_f_w", 10.0),
                       ("Mn_f_cr", 10.0), ("TM2_bR", 5.0), ("TM2_bR_w", 5.0), ("TM2_bR_cr", 50.0)]:
        assert re.search(rf'"{key}":\s*{value}\b', rules_json), key


# port labels against the cell's netlist

def labelled(path, names):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    for index, name in enumerate(names):
        cell.shapes(layout.layer(*METALS["Metal1"])).insert(db.DText(name, db.DTrans(index, 0)))
    layout.write(str(path))
    return path


def test_ports_labelled_as_in_the_netlist(tmp_path):
    gds = labelled(draw(tmp_path / "ports.gds", FEOL), ["A", "VSS"])
    netlist = tmp_path / "core.spice"
    netlist.write_text("* core\n.subckt core A VSS\nX1 A VSS VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert figures_of(run(gds, "--netlist", str(netlist))) == (5.0, 0)

    netlist.write_text(".subckt core A B VSS\n.ends\n")
    assert_fails(run(gds, "--netlist", str(netlist)), "no label for port B")
    netlist.write_text(".subckt other A VSS\n.ends\n")
    assert_fails(run(gds, "--netlist", str(netlist)), "no .subckt core")
    assert_fails(run(gds, "--netlist", str(tmp_path / "missing.spice")), "cannot be read")
