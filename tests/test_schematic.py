import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "schematic"
sys.path.insert(0, str(REPO / "tools"))

import netlist  # noqa: E402
import schematic  # noqa: E402

LEAF = "sample_stage"
PARENT = "sample_top"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root) / "ihp-sg13g2"


# an independent reading of sources and netlists

def subckt_block(text, name):
    """Ports and element tuples of .subckt NAME, comments dropped."""
    ports = None
    elements = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        if tokens[0].lower() == ".subckt":
            if tokens[1] == name:
                ports = tokens[2:]
            continue
        if tokens[0].lower() == ".ends":
            if ports is not None:
                return ports, sorted(elements)
            continue
        if ports is not None:
            positional = [token for token in tokens if "=" not in token]
            params = tuple(sorted(
                (key.lower(), value.lower()) for key, value in
                (token.split("=", 1) for token in tokens if "=" in token)))
            elements.append((positional[0].lower(), tuple(positional[1:-1]),
                             positional[-1].lower(), params))
    raise AssertionError(f"no complete .subckt {name}")


def netlist_differs(source_text, netlist_text, name):
    return subckt_block(source_text, name) != subckt_block(netlist_text, name)


# the sample cells, generated and netlisted once

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("schematic")
    cells = root / "cells"
    cells.mkdir()
    for source in CASES.glob("*.cir"):
        shutil.copy(source, cells / source.name)
    schematic.write_file(str(cells / "coil.sym"),
                         schematic.write_coil_symbol())
    for name in (LEAF, PARENT):
        schematic.generate(str(cells / f"{name}.cir"))
    folder = root / "netlists"
    for name in (LEAF, PARENT):
        netlist.netlist(str(cells / f"{name}.sch"), str(folder))
    return root


def read(path):
    return Path(path).read_text(encoding="utf-8")


def test_kit_pins_match_table():
    for model, kind in schematic.KINDS.items():
        if model == schematic.COIL_CELL:
            continue
        path = pdk_root() / "libs.tech" / "xschem" / kind.symbol
        text = read(path)
        pins = []
        for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}",
                                 text, re.MULTILINE):
            x = (float(match.group(1)) + float(match.group(3))) / 2
            y = (float(match.group(2)) + float(match.group(4))) / 2
            name = re.search(r"name=(\S+)", match.group(5)).group(1)
            pins.append((name, round(x), round(y)))
        table = [(pin, x, y) for pin, x, y, *_ in kind.pins]
        assert pins == table, model
        spice_format = re.search(r'^format="([^"]*)"', text,
                                 re.MULTILINE).group(1)
        for attribute in kind.params.values():
            assert f"@{attribute}" in spice_format, (model, attribute)
        if kind.body:
            assert "@body" in spice_format


def test_leaf_netlist_matches_source(built):
    source = read(built / "cells" / f"{LEAF}.cir")
    for suffix in (".spice", ".top.spice"):
        text = read(built / "netlists" / f"{LEAF}{suffix}")
        assert subckt_block(text, LEAF) == subckt_block(source, LEAF)
    assert len(subckt_block(source, LEAF)[1]) == 8


def test_subckt_line_in_source_order(built):
    text = read(built / "netlists" / f"{LEAF}.spice")
    assert re.search(r"^\.subckt sample_stage in out vbias VDD VSS$", text,
                     re.MULTILINE)
    assert re.search(r"^\.ends$", text, re.MULTILINE)
    assert "IS MISSING" not in text


def test_every_kind_in_sample():
    models = {element.model for element in
              schematic.parse_source(str(CASES / f"{LEAF}.cir")).elements}
    assert set(schematic.KINDS) <= models
    parent = schematic.parse_source(str(CASES / f"{PARENT}.cir"))
    assert LEAF in {element.model for element in parent.elements}


@pytest.mark.parametrize("change", ["drop", "swap", "w", "l", "ng", "body"])
def test_comparison_catches_changes(built, change):
    source = read(built / "cells" / f"{LEAF}.cir")
    text = read(built / "netlists" / f"{LEAF}.spice")
    if change == "drop":
        changed = re.sub(r"^XM2 .*\n", "", text, flags=re.MULTILINE)
    elif change == "swap":
        changed = text.replace("XM1 mid gate src VSS", "XM1 src gate mid VSS")
    elif change == "body":
        changed = text.replace("XR1 vbias gate VSS", "XR1 vbias gate VDD")
    else:
        value = {"w": "w=16u", "l": "l=0.13u", "ng": "ng=8"}[change]
        line = re.search(r"^XM1 .*$", text, re.MULTILINE).group(0)
        changed = text.replace(line, line.replace(value, value + "0"))
    assert changed != text
    assert netlist_differs(source, changed, LEAF)
    with pytest.raises(netlist.NetlistError):
        netlist.check_netlist(str(built / "cells" / f"{LEAF}.cir"), changed)


def test_parent_instance_follows_child_ports(built):
    top = read(built / "netlists" / f"{PARENT}.top.spice")
    assert len(re.findall(r"^\.subckt ", top, re.MULTILINE)) == 1
    assert subckt_block(top, PARENT) == \
        subckt_block(read(built / "cells" / f"{PARENT}.cir"), PARENT)
    child_ports = subckt_block(read(built / "cells" / f"{LEAF}.cir"), LEAF)[0]
    line = re.search(r"^X1 (.*) sample_stage$", top, re.MULTILINE)
    assert line, "no instance line for X1"
    connections = dict(zip(child_ports, line.group(1).split()))
    assert connections == {"in": "rf_in", "out": "rf_out", "vbias": "bias",
                           "VDD": "VDD", "VSS": "VSS"}

    # the full parent netlist carries the child once and unchanged
    full = read(built / "netlists" / f"{PARENT}.spice")
    assert len(re.findall(rf"^\.subckt {LEAF} ", full, re.MULTILINE)) == 1
    assert subckt_block(full, LEAF) == \
        subckt_block(read(built / "cells" / f"{LEAF}.cir"), LEAF)


def test_ngspice_includes_leaf_and_parent(built, tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice not found")
    kit = pdk_root()
    models = kit / "libs.tech" / "ngspice" / "models"
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", tmp_path)
    folder = built / "netlists"
    deck = tmp_path / "include.sp"
    deck.write_text(f"""* leaf netlist and parent .subckt side by side
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.include {folder}/{LEAF}.spice
.include {folder}/{PARENT}.top.spice
.subckt coil A B l=1n
L1 A B {{l}}
.ends
Xdut in out vdd 0 {PARENT}
Vdd vdd 0 1.2
Vin in 0 0
.control
set num_threads=1
op
print v(xdut.bias)
quit
.endc
.end
""")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            env=environment, capture_output=True, text=True,
                            timeout=300, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"error|unknown subckt|redefin", log,
                         re.IGNORECASE), log
    found = re.search(r"^v\(xdut\.bias\) = (\S+)", log, re.MULTILINE)
    assert found, log

    # the divider of the parent sets the bias node
    upper = schematic.spice_number(schematic.rppd_resistance(
        {"w": "1u", "l": "20u", "b": "0", "m": "1"}))
    lower = schematic.spice_number(schematic.rppd_resistance(
        {"w": "1u", "l": "10u", "b": "0", "m": "1"}))
    expected = 1.2 * lower / (upper + lower)
    assert float(found.group(1)) == pytest.approx(expected, rel=0.05)


def test_generator_is_deterministic(built, tmp_path):
    for name in (LEAF, PARENT):
        source = built / "cells" / f"{name}.cir"
        schematic.generate(str(source), str(tmp_path))
        for suffix in (".sch", ".sym"):
            first = (built / "cells" / f"{name}{suffix}").read_bytes()
            again = (tmp_path / f"{name}{suffix}").read_bytes()
            assert first == again, name + suffix


def test_sheet_carries_reasons_and_origin(built):
    sch = read(built / "cells" / f"{LEAF}.sch")
    sheet_text = " ".join(
        " ".join(match.split())
        for match in re.findall(r"^T \{(.*?)\} -?\d", sch,
                                re.MULTILINE | re.DOTALL))
    for element in schematic.parse_source(
            str(built / "cells" / f"{LEAF}.cir")).elements:
        assert element.reason, element.name
        assert element.reason in sheet_text, element.name
    assert f"generated by tools/schematic.py from {LEAF}.cir" in sheet_text
    for port in ("in", "vbias", "VDD", "VSS"):
        assert re.search(rf"^C \{{i(o)?pin\.sym\}} .* lab={port}\}}$", sch,
                         re.MULTILINE), port
    assert re.search(r"^C \{opin\.sym\} .* lab=out\}$", sch, re.MULTILINE)


def test_check_mode_sees_stale_files(built, tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(built / "cells", cells)
    tool = [sys.executable, str(REPO / "tools" / "schematic.py"), "--check",
            "--coil-symbol", str(cells / "coil.sym"),
            str(cells / f"{LEAF}.cir"), str(cells / f"{PARENT}.cir")]
    assert subprocess.run(tool, capture_output=True).returncode == 0
    sch = cells / f"{LEAF}.sch"
    sch.write_text(read(sch).replace("w=16u", "w=15u"))
    result = subprocess.run(tool, capture_output=True, text=True)
    assert result.returncode == 1
    assert f"{LEAF}.sch" in result.stderr


def test_missing_symbol_fails_netlist(built, tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(built / "cells", cells)
    (cells / "coil.sym").unlink()
    with pytest.raises(netlist.NetlistError, match="IS MISSING"):
        netlist.netlist(str(cells / f"{LEAF}.sch"), str(tmp_path / "out"))
    assert not (tmp_path / "out" / f"{LEAF}.spice").exists()
    assert not (tmp_path / "out" / f"{LEAF}.top.spice").exists()


@pytest.mark.parametrize("line, message", [
    ("XM9 a b c d sg13_lv_nmos w=1u l=0.13u ng=1 m=2", "m must be 1"),
    ("XM9 a b c d sg13_lv_nmos w=1u l=0.13u ng=1", "missing m"),
    ("XM9 a b c d sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=1p", "no parameter"),
    ("XM9 a b c sg13_lv_nmos w=1u l=0.13u ng=1 m=1", "takes 4 nodes"),
    ("XR9 a b rppd w=1u l=1u m=1 b=0", "takes 3 nodes"),
    ("XC9 a b cap_cmim w=1u l=1uu1 m=1", "not a number"),
    ("XQ9 a b nokit", "unknown model"),
    ("R9 a b 1k", "not a subcircuit instance"),
    ("+ w=1u", "unsupported line"),
    (".param wn=1u", "unsupported line"),
    ("X9 a b sample_stage", "has 2 nodes"),
])
def test_source_errors(tmp_path, line, message):
    shutil.copy(CASES / f"{LEAF}.cir", tmp_path)
    source = tmp_path / "broken.cir"
    source.write_text(f".subckt broken a b c d\n{line}\n.ends broken\n")
    with pytest.raises(schematic.SourceError, match=message):
        schematic.render(str(source))


def test_make_from_clean_state(tmp_path):
    if not shutil.which("make"):
        pytest.fail("make not found")
    cells = tmp_path / "cells"
    cells.mkdir()
    for source in CASES.glob("*.cir"):
        shutil.copy(source, cells / source.name)
    build = tmp_path / "build"
    command = ["make", "--no-print-directory", "-f",
               str(REPO / "mk" / "netlists.mk"), f"CELLS={cells}",
               f"NETLISTS={build}", f"PYTHON={sys.executable}"]
    result = subprocess.run(command + ["netlists"], cwd=REPO,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in (LEAF, PARENT):
        assert (cells / f"{name}.sch").exists()
        assert (cells / f"{name}.sym").exists()
        for suffix in (".spice", ".top.spice"):
            assert (build / f"{name}{suffix}").stat().st_size > 0
    assert (cells / "coil.sym").exists()
    assert not (cells / "coil.sch").exists()

    again = subprocess.run(command + ["netlists"], cwd=REPO,
                           capture_output=True, text=True, timeout=600)
    assert again.returncode == 0
    assert "netlist.py" not in again.stdout

    check = subprocess.run(command + ["check-schematics"], cwd=REPO,
                           capture_output=True, text=True, timeout=600)
    assert check.returncode == 0, check.stdout + check.stderr
