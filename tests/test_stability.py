import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from rfmeasure import write_wrdata
from rfmeasure.stability import CASES

ROOT = Path(__file__).parent.parent
SWEEP = np.linspace(0.5e9, 30e9, 591)
FIGURE_LINE = re.compile(r"^\s*\w+\s*=")

# a matched attenuator of voltage gain a has K = (1 + a^4) / (2 a^2) and mu = 1 / a^2
SIX_DB = 0.5
THREE_DB = 1 / np.sqrt(2)
SIX_DB_K, SIX_DB_MU = 2.125, 4.0
THREE_DB_K, THREE_DB_MU = 1.25, 2.0

# S11 = 0.5, S22 = 0.2, S12 S21 = 0.2: K = 1.8, mu = 0.75 / 0.45, so its mu
# lies under the 3 dB attenuator's and its K above
MISMATCHED = [[0.5, 0.1], [2.0, 0.2]]
MISMATCHED_K, MISMATCHED_MU = 1.8, 0.75 / 0.45


def attenuator(gain):
    return [[0, gain], [gain, 0]]


def write_case(folder, case, s, frequency=SWEEP):
    """Port voltages of the two driven runs of one case, with EMF 1 and 50 ohm ports."""
    s = np.broadcast_to(np.asarray(s, dtype=complex), (len(frequency), 2, 2))
    prefix = folder / f"stability_{case.name}"
    write_wrdata(f"{prefix}_port1.txt", frequency, [(1 + s[:, 0, 0]) / 2, s[:, 1, 0] / 2])
    write_wrdata(f"{prefix}_port2.txt", frequency, [s[:, 0, 1] / 2, (1 + s[:, 1, 1]) / 2])


def write_cases(folder, special=None):
    """Every case a 6 dB attenuator, except those given as {index: S-matrices}."""
    special = special or {}
    for index, case in enumerate(CASES):
        write_case(folder, case, special.get(index, attenuator(SIX_DB)))
    return folder


def with_dip(s, frequency):
    """The 6 dB attenuator over the sweep with the matrix s at one frequency."""
    sweep = np.tile(np.array(attenuator(SIX_DB), dtype=complex), (len(SWEEP), 1, 1))
    sweep[int(np.argmin(np.abs(SWEEP - frequency)))] = s
    return sweep


def run(folder):
    return subprocess.run([sys.executable, "-m", "rfmeasure", "stability", "--dir", str(folder)],
                          capture_output=True, text=True)


def read_output(result):
    assert result.returncode == 0, result.stderr
    figures, notes = {}, []
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+\.\d+)", line)
        if match:
            figures[match[1]] = float(match[2])
        else:
            assert "=" not in line, f"a note that signoff would judge: {line!r}"
            notes.append(line)
    return figures, notes


def assert_fails(result, *words):
    assert result.returncode != 0
    assert not any(FIGURE_LINE.match(line) for line in result.stdout.splitlines()), result.stdout
    for word in words:
        assert word in result.stderr, result.stderr


def test_cases_cover_the_sweep():
    names = [case.name for case in CASES]
    assert len(names) == len(set(names)) == 8
    assert {case.supply for case in CASES} == {"0.5n", "2n"}
    assert {(case.pin, case.wire) for case in CASES} == {("vss", "0"), ("vss", "0.5n"),
                                                        ("vssi", "0"), ("vssi", "0.5n")}


def test_matched_attenuator(tmp_path):
    figures, notes = read_output(run(write_cases(tmp_path)))
    assert set(figures) == {"k_min", "mu_min"}
    assert figures["k_min"] == pytest.approx(SIX_DB_K, abs=1e-4)
    assert figures["mu_min"] == pytest.approx(SIX_DB_MU, abs=1e-4)
    assert len(notes) == 2


@pytest.mark.parametrize("index", [0, len(CASES) - 1])
def test_worst_case_is_found_in_either_order(tmp_path, index):
    write_cases(tmp_path, {index: with_dip(attenuator(THREE_DB), 7.9e9)})
    figures, notes = read_output(run(tmp_path))
    assert figures["k_min"] == pytest.approx(THREE_DB_K, abs=1e-4)
    assert figures["mu_min"] == pytest.approx(THREE_DB_MU, abs=1e-4)

    where = f"at 7.900 GHz with {CASES[index].describe()}"
    assert notes == [f"least K 1.2500 {where}", f"least mu 2.0000 {where}"]


@pytest.mark.parametrize("k_index, mu_index", [(1, 6), (6, 1)])
def test_k_and_mu_minima_from_different_cases(tmp_path, k_index, mu_index):
    write_cases(tmp_path, {k_index: with_dip(attenuator(THREE_DB), 1.1e9),
                           mu_index: with_dip(MISMATCHED, 25e9)})
    figures, notes = read_output(run(tmp_path))
    assert figures["k_min"] == pytest.approx(THREE_DB_K, abs=1e-4)
    assert figures["mu_min"] == pytest.approx(MISMATCHED_MU, abs=1e-4)
    assert MISMATCHED_K > THREE_DB_K and MISMATCHED_MU < THREE_DB_MU
    assert notes[0].endswith(f"at 1.100 GHz with {CASES[k_index].describe()}")
    assert notes[1].endswith(f"at 25.000 GHz with {CASES[mu_index].describe()}")


def test_minimum_at_the_sweep_ends(tmp_path):
    write_cases(tmp_path, {2: with_dip(attenuator(THREE_DB), 0.5e9), 5: with_dip(MISMATCHED, 30e9)})
    figures, notes = read_output(run(tmp_path))
    assert figures["k_min"] == pytest.approx(THREE_DB_K, abs=1e-4)
    assert figures["mu_min"] == pytest.approx(MISMATCHED_MU, abs=1e-4)
    assert "at 0.500 GHz" in notes[0] and "at 30.000 GHz" in notes[1]


@pytest.mark.parametrize("index", [0, 3, len(CASES) - 1])
@pytest.mark.parametrize("port", ["port1", "port2"])
def test_missing_case_file_fails(tmp_path, index, port):
    write_cases(tmp_path)
    name = f"stability_{CASES[index].name}_{port}.txt"
    (tmp_path / name).unlink()
    assert_fails(run(tmp_path), name, "not found")


def cut_last_line(text):
    return text[:-12]


def drop_last_rows(text):
    return "".join(text.splitlines(keepends=True)[:-5])


def empty(text):
    return ""


@pytest.mark.parametrize("corrupt", [cut_last_line, drop_last_rows, empty], ids=lambda function: function.__name__)
@pytest.mark.parametrize("port", ["port1", "port2"])
def test_truncated_case_file_fails(tmp_path, corrupt, port):
    write_cases(tmp_path)
    name = f"stability_{CASES[4].name}_{port}.txt"
    path = tmp_path / name
    path.write_text(corrupt(path.read_text()))
    assert_fails(run(tmp_path), name)


def test_both_runs_of_a_case_cut_alike_fail(tmp_path):
    write_cases(tmp_path)
    write_case(tmp_path, CASES[3], attenuator(SIX_DB), SWEEP[:-5])
    assert_fails(run(tmp_path), f"stability_{CASES[3].name}_port1.txt")


def test_cases_on_different_grids_fail(tmp_path):
    write_cases(tmp_path)
    write_case(tmp_path, CASES[5], attenuator(SIX_DB), np.linspace(0.5e9, 30e9, 1181))
    assert_fails(run(tmp_path), CASES[0].name, CASES[5].name)


def test_no_case_fails(tmp_path):
    assert_fails(run(tmp_path), f"stability_{CASES[0].name}_port1.txt", "not found")


# the deck writes the files that the post step reads

def test_deck_writes_every_case():
    deck = (ROOT / "benches" / "stability.sp").read_text()
    loops = dict(re.findall(r"^\s*foreach (\w+) (.+)$", deck, re.M))
    assert set(loops) == {"supply", "ground", "wire"}
    written = set()
    for pattern in re.findall(r"^\s*wrdata (\S+) v\(port1\) v\(port2\)$", deck, re.M):
        for supply in loops["supply"].split():
            for ground in loops["ground"].split():
                for wire in loops["wire"].split():
                    written.add(pattern.replace("{$supply}", supply).replace("{$ground}", ground)
                                .replace("{$wire}", wire))
    expected = {f"stability_{case.name}_{port}.txt" for case in CASES for port in ("port1", "port2")}
    assert written == expected


# every whole-amplifier bench feeds each supply and ground pin through the package

BENCHES = ["sparam", "noise", "startup", "enable", "bias", "headroom", "twotone", "stability"]
SUPPLY_PINS = {4: "vdd", 5: "vss", 6: "vddi", 7: "vssi"}


def assert_package_on_every_pin(deck):
    lines = [line.split() for line in deck.splitlines()]
    instances = [fields for fields in lines if fields and fields[0].lower().startswith("x")]
    duts = [fields for fields in instances if fields[-1] == "biora"]
    assert len(duts) == 1
    wires = {fields[1]: fields[2] for fields in instances if len(fields) > 3 and fields[3] == "package"}
    for position, pin in SUPPLY_PINS.items():
        node = duts[0][position]
        assert node in wires, f"the {pin} pin ({node}) has no package"
        outside = wires[node]
        assert outside == ("0" if pin.startswith("vss") else "vdd")


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_uses_the_package(bench):
    assert_package_on_every_pin((ROOT / "benches" / f"{bench}.sp").read_text())


def test_model_bench_uses_the_package():
    sys.path.insert(0, str(ROOT / "benches"))
    import fit_model

    assert_package_on_every_pin(fit_model.transistor_deck("header.spice", "cells.spice", "top.spice", 1, "op"))


def test_package_reaches_every_run():
    config = tomllib.loads((ROOT / "signoff" / "biora.toml").read_text())
    assert "spice/package.spice" in config["spice"]["include"]
    decks = {bench["name"] for bench in config["bench"] if "deck" in bench}
    assert "stability" in decks


# the package model against its closed form

def test_package_impedance(tmp_path):
    deck = f"""package impedance
.include {ROOT / "spice" / "package.spice"}
xwire pad 0 package l=1n r=0.2
iprobe 0 pad dc 0 ac 1
.control
set num_threads=1
ac lin 2 1G 10G
wrdata impedance.txt v(pad)
.endc
.end
"""
    (tmp_path / "impedance.sp").write_text(deck)
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", "impedance.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    from rfmeasure import read_wrdata
    frequency, (impedance,) = read_wrdata(tmp_path / "impedance.txt", 1)
    omega = 2 * np.pi * frequency
    wire = 0.2 + 1j * omega * 1e-9
    expected = 1 / (1 / wire + 1j * omega * 50e-15)
    np.testing.assert_allclose(impedance, expected, rtol=1e-6)
