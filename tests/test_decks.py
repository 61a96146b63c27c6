import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rfmeasure import sparam

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


def simulate(deck, folder, temperature=None):
    folder.mkdir(parents=True, exist_ok=True)
    text = (CASES / deck).read_text()
    if temperature is not None:
        assert text.count(".temp 16.85\n") == 1
        text = text.replace(".temp 16.85\n", f".temp {temperature}\n")
    (folder / deck).write_text(text)

    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in result.stdout.lower() + result.stderr.lower(), result.stdout + result.stderr
    return folder


def measure(command, folder, *options):
    result = subprocess.run(
        [sys.executable, "-m", "rfmeasure", command, "--dir", str(folder), *options],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+\.\d+)", line)
        assert match, f"unexpected output line {line!r}"
        figures[match[1]] = float(match[2])
    return figures


def pi_sparams(shunt1, series, shunt2, gm=0.0, z0=50.0):
    """S-matrix of a resistive pi with a VCCS gm from port 1 to port 2, from its Y-matrix."""
    y = np.array([[1 / shunt1 + 1 / series, -1 / series],
                  [-1 / series + gm, 1 / shunt2 + 1 / series]])
    unit = np.eye(2)
    return (unit - z0 * y) @ np.linalg.inv(unit + z0 * y)


def rollett_k(s):
    delta = np.linalg.det(s)
    return (1 - abs(s[0, 0]) ** 2 - abs(s[1, 1]) ** 2 + abs(delta) ** 2) / (2 * abs(s[0, 1] * s[1, 0]))


def edwards_mu(s):
    delta = np.linalg.det(s)
    return (1 - abs(s[0, 0]) ** 2) / (abs(s[1, 1] - np.conj(s[0, 0]) * delta) + abs(s[0, 1] * s[1, 0]))


def db(value):
    return 20 * math.log10(abs(value))


SPARAM_FIGURES = {"s21_min_db", "s21_max_db", "s21_ripple_db", "gd_min_ps", "gd_max_ps", "gd_variation_ps",
                  "s11_max_db", "s22_max_db", "s12_max_db", "k_min", "mu_min"}

PAD = pi_sparams(150.48, 37.35, 150.48)
# available-gain loss of the pad between 50 ohm terminations
PAD_LOSS = (1 - abs(PAD[1, 1]) ** 2) / abs(PAD[1, 0]) ** 2


def test_pad_sparameters(tmp_path):
    figures = measure("sparam", simulate("pad_sparam.cir", tmp_path))

    assert set(figures) == SPARAM_FIGURES
    assert figures["s21_min_db"] == pytest.approx(-6.0, abs=0.05)
    assert figures["s21_max_db"] == pytest.approx(-6.0, abs=0.05)
    assert figures["s21_ripple_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["gd_max_ps"] == pytest.approx(0.0, abs=1e-3)
    assert figures["gd_min_ps"] == pytest.approx(0.0, abs=1e-3)
    assert figures["s12_max_db"] == pytest.approx(-6.0, abs=0.05)
    assert figures["s11_max_db"] < -30
    assert figures["s22_max_db"] < -30
    assert figures["k_min"] == pytest.approx(rollett_k(PAD), rel=0.01)
    assert figures["mu_min"] == pytest.approx(edwards_mu(PAD), rel=0.01)


def test_delay_line_group_delay(tmp_path):
    figures = measure("sparam", simulate("delay_sparam.cir", tmp_path))

    assert set(figures) == SPARAM_FIGURES
    assert figures["gd_min_ps"] == pytest.approx(100.0, abs=0.05)
    assert figures["gd_max_ps"] == pytest.approx(100.0, abs=0.05)
    assert figures["gd_variation_ps"] == pytest.approx(0.0, abs=0.02)
    assert figures["s21_min_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["s21_ripple_db"] == pytest.approx(0.0, abs=0.01)


def test_lowpass_group_delay_falls_with_frequency(tmp_path):
    figures = measure("sparam", simulate("lowpass_sparam.cir", tmp_path))

    # tau / (1 + (w tau)^2) with tau = 10 ps, largest at the low edge
    tau = 0.4e-12 * 50 / 2
    at_low = tau / (1 + (2 * math.pi * 3.1e9 * tau) ** 2) * 1e12
    at_high = tau / (1 + (2 * math.pi * 10.6e9 * tau) ** 2) * 1e12
    assert figures["gd_max_ps"] == pytest.approx(at_low, abs=0.01)
    assert figures["gd_min_ps"] == pytest.approx(at_high, abs=0.01)
    assert figures["gd_variation_ps"] == pytest.approx((at_low - at_high) / 2, abs=0.01)

    # |S21| falls as 1 / sqrt(1 + (w tau)^2), so the ripple is the edge-to-edge loss
    assert figures["s21_max_db"] == pytest.approx(-10 * math.log10(1 + (2 * math.pi * 3.1e9 * tau) ** 2), abs=1e-3)
    assert figures["s21_min_db"] == pytest.approx(-10 * math.log10(1 + (2 * math.pi * 10.6e9 * tau) ** 2), abs=1e-3)


def test_pad_noise_figure_at_290k(tmp_path):
    figures = measure("noise", simulate("pad_noise.cir", tmp_path))

    assert set(figures) == {"nf_max_db", "nf_6g85_db"}
    assert figures["nf_max_db"] == pytest.approx(6.0, abs=0.05)
    assert figures["nf_6g85_db"] == pytest.approx(6.0, abs=0.05)
    assert figures["nf_6g85_db"] == pytest.approx(10 * math.log10(PAD_LOSS), abs=0.01)


def test_pad_noise_figure_keeps_290k_reference(tmp_path):
    figures = measure("noise", simulate("pad_noise.cir", tmp_path, temperature=85))

    # a pad at T referred to a 290 K source: F = 1 + (L - 1) T / 290
    expected = 10 * math.log10(1 + (PAD_LOSS - 1) * (85 + 273.15) / 290)
    assert expected - 10 * math.log10(PAD_LOSS) > 0.5
    assert figures["nf_max_db"] == pytest.approx(expected, abs=0.01)
    assert figures["nf_6g85_db"] == pytest.approx(expected, abs=0.01)


def swap_ports(source, target):
    """Rewrite a wrdata file of v(port1) v(port2) as v(port2) v(port1)."""
    lines = []
    for line in source.read_text().splitlines():
        fields = line.split()
        assert len(fields) == 6
        lines.append(" " + "  ".join(fields[3:] + fields[:3]) + " \n")
    target.write_text("".join(lines))


def test_swapped_ports_exchange_parameters(tmp_path):
    run = simulate("skewed_sparam.cir", tmp_path / "run")
    swapped = tmp_path / "swapped"
    swapped.mkdir()
    swap_ports(run / "sparam_port2.txt", swapped / "sparam_port1.txt")
    swap_ports(run / "sparam_port1.txt", swapped / "sparam_port2.txt")

    expected = pi_sparams(100, 1000, 200, gm=0.04)
    assert abs(expected[1, 0] - expected[0, 1]) > 1 and abs(expected[0, 0] - expected[1, 1]) > 0.1

    network = sparam.read_network(run)
    assert network.f[0] == pytest.approx(0.5e9) and network.f[-1] == pytest.approx(30e9)
    np.testing.assert_allclose(network.s, np.broadcast_to(expected, network.s.shape), atol=1e-6)

    mirrored = sparam.read_network(swapped)
    np.testing.assert_allclose(mirrored.s[:, 1, 0], network.s[:, 0, 1], atol=1e-8)
    np.testing.assert_allclose(mirrored.s[:, 0, 1], network.s[:, 1, 0], atol=1e-8)
    np.testing.assert_allclose(mirrored.s[:, 0, 0], network.s[:, 1, 1], atol=1e-8)
    np.testing.assert_allclose(mirrored.s[:, 1, 1], network.s[:, 0, 0], atol=1e-8)

    direct = measure("sparam", run)
    assert direct["s21_min_db"] == pytest.approx(db(expected[1, 0]), abs=1e-3)
    assert direct["s12_max_db"] == pytest.approx(db(expected[0, 1]), abs=1e-3)
    assert direct["s11_max_db"] == pytest.approx(db(expected[0, 0]), abs=1e-3)
    assert direct["s22_max_db"] == pytest.approx(db(expected[1, 1]), abs=1e-3)
    assert direct["k_min"] == pytest.approx(rollett_k(expected), rel=0.01)
    assert direct["mu_min"] == pytest.approx(edwards_mu(expected), rel=0.01)

    reverse = measure("sparam", swapped)
    assert reverse["s21_min_db"] == pytest.approx(db(expected[0, 1]), abs=1e-3)
    assert reverse["s12_max_db"] == pytest.approx(db(expected[1, 0]), abs=1e-3)
    assert reverse["s11_max_db"] == pytest.approx(db(expected[1, 1]), abs=1e-3)
    assert reverse["s22_max_db"] == pytest.approx(db(expected[0, 0]), abs=1e-3)
    assert reverse["k_min"] == pytest.approx(direct["k_min"], rel=1e-3)
    assert reverse["mu_min"] == pytest.approx(edwards_mu(expected[::-1, ::-1]), rel=0.01)


def cubic_intercept_at(power_dbm, a1=10.0, a3=-4216.5):
    """Intercept of y = a1 x + a3 x^3 read at one power, x being half the EMF."""
    x = math.sqrt(8 * 50 * 1e-3 * 10 ** (power_dbm / 10)) / 2
    tone = abs(a1 * x + 9 / 4 * a3 * x ** 3)
    product = 3 / 4 * abs(a3) * x ** 3
    return power_dbm + 10 * math.log10(tone / product)


def test_cubic_two_tone_intercept(tmp_path):
    figures = measure("twotone", simulate("cubic_twotone.cir", tmp_path))

    # (4/3) |a1 / a3| / (2 50 ohm) is -15 dBm; the tone's own compression lowers the reading
    assert 10 * math.log10(4 / 3 * 10 / 4216.5 / 100 / 1e-3) == pytest.approx(-15.0, abs=0.01)
    assert figures["pin_low_dbm"] == pytest.approx(-45.0, abs=0.01)
    assert figures["pin_high_dbm"] == pytest.approx(-35.0, abs=0.01)
    assert figures["iip3_low_dbm"] == pytest.approx(cubic_intercept_at(-45.0), abs=0.05)
    assert figures["iip3_high_dbm"] == pytest.approx(cubic_intercept_at(-35.0), abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(-15.0, abs=0.2)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.05)
