import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "layout" / "extracted.py"
CASES = Path(__file__).parent / "cases"

ACTIV, POLY, CONT, METAL1, LABEL = (1, 0), (5, 0), (6, 0), (8, 0), (8, 2)


def load():
    spec = importlib.util.spec_from_file_location("extracted", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def device(layout, name, width):
    """two fingers of 0.13 um, gates joined above and sources below"""
    cell = layout.create_cell(name)

    def box(layer, *corners):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))

    box(ACTIV, 0, 0, 1.32, width)
    for x in (0.34, 0.85):
        box(POLY, x, -0.18, x + 0.13, width + 0.18)
    box(POLY, 0.34, width + 0.18, 0.98, width + 0.6)
    box(CONT, 0.58, width + 0.3, 0.74, width + 0.46)
    box(METAL1, 0.5, width + 0.25, 0.82, width + 0.51)
    for x in (0.07, 0.58, 1.09):
        box(CONT, x, width / 2 - 0.08, x + 0.16, width / 2 + 0.08)
        box(METAL1, x, 0, x + 0.16, width)
    for x in (0.07, 1.09):
        box(METAL1, x, -0.6, x + 0.16, 0)
    box(METAL1, 0.07, -0.9, 1.25, -0.6)
    return cell


@pytest.fixture
def gds(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    for name, width, x, drain in (("rfnmos", 2.0, 0.0, "A"), ("nmos", 1.0, 5.0, "B")):
        cell = device(layout, name, width)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, 0)))
        for net, y in ((drain, width / 2), ("VSS", -0.75), ("G", width + 0.38)):
            top.shapes(layout.layer(*LABEL)).insert(db.DText(net, x + 0.66, y))
    path = tmp_path / "core.gds"
    layout.write(str(path))
    return path


def run(netlist, gds, output, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(gds), "-o", str(output),
                           "--well-bias", "1.0", *options], capture_output=True, text=True, timeout=120)


def edited(tmp_path, old, new):
    text = (CASES / "two_pcells.spice").read_text()
    assert old in text
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new))
    return path


def test_fingers_become_one_device_per_pcell(tmp_path, gds):
    output = tmp_path / "merged.spice"
    result = run(CASES / "two_pcells.spice", gds, output, "--schematic", str(CASES / "two_pcells_schematic.spice"))
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "two_pcells_merged.spice").read_text()
    assert "RF devices as drawn: 1 sg13_lv_nmos w=4u l=0.13u ng=2" in result.stdout


def test_well_junction_of_a_known_box():
    junction = load().junction_capacitance
    # 100 um2, 40 um of side and one box's 14.4 um of corners
    assert junction(100, 40, 4, 0) == pytest.approx(7.013e-15 + 18.852032e-15 + 5.61363e-15, rel=1e-6)
    assert junction(100, 40, 4, 1.0) == pytest.approx(4.1073e-15 + 14.4162e-15 + 4.0406e-15, rel=1e-4)


def test_a_finger_that_fits_no_pcell_fails(tmp_path, gds):
    netlist = edited(tmp_path, "X1 VSS G A VSS", "X1 VSS G B VSS")
    result = run(netlist, gds, tmp_path / "merged.spice")
    assert result.returncode == 1
    assert "fit no drawn PCell" in result.stderr


def test_a_count_that_does_not_add_up_fails(tmp_path, gds):
    netlist = edited(tmp_path, "X4 A G", "X5 B G VSS VSS sg13_lv_nmos w=1u l=0.13u\nX4 A G")
    result = run(netlist, gds, tmp_path / "merged.spice")
    assert result.returncode == 1
    assert "1 more sg13_lv_nmos finger" in result.stderr


@pytest.mark.parametrize("old, new", [
    ("ps=1.38u w=1u", "ps=1.38u w="),
    ("Cw1 B VSS 2.25e-16", "Cw1 B VSS large"),
    ("Rfloat0 net_3_1 0 1e15", "M9 A G VSS VSS nch"),
    (".ends core", ""),
])
def test_a_garbled_netlist_fails(tmp_path, gds, old, new):
    result = run(edited(tmp_path, old, new), gds, tmp_path / "merged.spice")
    assert result.returncode == 1
    assert "extracted.py:" in result.stderr
    assert not (tmp_path / "merged.spice").exists()


def test_rf_devices_unlike_the_schematic_fail(tmp_path, gds):
    schematic = tmp_path / "plain.spice"
    schematic.write_text((CASES / "two_pcells_schematic.spice").read_text().replace(" rfmode=1", ""))
    result = run(CASES / "two_pcells.spice", gds, tmp_path / "merged.spice", "--schematic", str(schematic))
    assert result.returncode == 1
    assert "differ from the schematic" in result.stderr


def test_a_missing_input_fails(tmp_path, gds):
    result = run(tmp_path / "none.spice", gds, tmp_path / "merged.spice")
    assert result.returncode == 1
    assert "cannot be read" in result.stderr
