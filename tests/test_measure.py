import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from rfmeasure import MeasureError, read_wrdata, sparam, write_wrdata

SPARAM_SWEEP = np.linspace(0.5e9, 30e9, 591)
NOISE_SWEEP = np.linspace(3.1e9, 10.6e9, 151)
BOLTZMANN = 1.380649e-23
FIGURE_LINE = re.compile(r"^\s*\w+\s*=")


def run(command, folder=None, *options, env=None):
    arguments = [sys.executable, "-m", "rfmeasure", command]
    if folder is not None:
        arguments += ["--dir", str(folder)]
    return subprocess.run([*arguments, *options], capture_output=True, text=True, env=env)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+\.\d+)", line)
        assert match, f"unexpected output line {line!r}"
        figures[match[1]] = float(match[2])
    return figures


def assert_fails(result, *words):
    assert result.returncode != 0
    assert not any(FIGURE_LINE.match(line) for line in result.stdout.splitlines()), result.stdout
    assert result.stderr.strip()
    for word in words:
        assert word in result.stderr, result.stderr


def write_sparam(folder, frequency, s):
    """Port voltages of the two driven runs for an S-matrix, with EMF 1 and 50 ohm ports."""
    s = np.broadcast_to(np.asarray(s, dtype=complex), (len(frequency), 2, 2))
    write_wrdata(folder / "sparam_port1.txt", frequency, [(1 + s[:, 0, 0]) / 2, s[:, 1, 0] / 2])
    write_wrdata(folder / "sparam_port2.txt", frequency, [s[:, 0, 1] / 2, (1 + s[:, 1, 1]) / 2])
    return folder


def write_noise(folder, frequency, onoise, gain):
    write_wrdata(folder / "noise_onoise.txt", frequency, [np.broadcast_to(onoise, frequency.shape)])
    write_wrdata(folder / "noise_gain.txt", frequency,
                 [np.broadcast_to(np.asarray(gain, dtype=complex), frequency.shape)])
    return folder


# closed-form stability of fixed S-matrices, all with S22 = 0.2:
# S11 = 0.5, S12 S21 = 0.2: delta = -0.1, K = 0.72 / 0.4 = 1.8,
#   mu = 0.75 / (|0.2 + 0.05| + 0.2) = 1.6667 (port 2 would give 1.3333)
# S11 = 0.5, S12 S21 = 0.8: delta = -0.7, K = 1.2 / 1.6 = 0.75, mu = 0.75 / 1.35 = 0.5556
# S11 = 0.5j, S12 S21 = 0.2: delta = -0.2 + 0.1j, K = 0.76 / 0.4 = 1.9,
#   conj(S11) delta = 0.05 + 0.1j, mu = 0.75 / (|0.15 - 0.1j| + 0.2) = 1.9722
@pytest.mark.parametrize("s11, s21, s12, k, mu", [
    (0.5, 2.0, 0.1, 1.8, 0.75 / 0.45),
    (0.5, 4.0, 0.2, 0.75, 0.75 / 1.35),
    (0.5j, 2.0, 0.1, 1.9, 0.75 / (math.sqrt(0.0325) + 0.2)),
])
def test_stability_of_known_network(tmp_path, s11, s21, s12, k, mu):
    write_sparam(tmp_path, SPARAM_SWEEP, [[s11, s12], [s21, 0.2]])
    figures = figures_of(run("sparam", tmp_path))
    assert figures["k_min"] == pytest.approx(k, rel=0.01)
    assert figures["mu_min"] == pytest.approx(mu, rel=0.01)
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(s21), abs=1e-3)
    assert figures["s12_max_db"] == pytest.approx(20 * math.log10(s12), abs=1e-3)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    assert figures["s22_max_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-3)


@pytest.mark.parametrize("position", [0, -1])
def test_stability_minimum_at_sweep_ends(tmp_path, position):
    s = np.tile(np.array([[0.5, 0.1], [2.0, 0.2]], dtype=complex), (len(SPARAM_SWEEP), 1, 1))
    s[position, 0, 1] = 0.2
    s[position, 1, 0] = 4.0
    write_sparam(tmp_path, SPARAM_SWEEP, s)
    figures = figures_of(run("sparam", tmp_path))
    assert figures["k_min"] == pytest.approx(0.75, rel=0.01)
    assert figures["mu_min"] == pytest.approx(0.75 / 1.35, rel=0.01)


@pytest.mark.parametrize("edge, offset, other", [(3.1e9, 0.0, 10.6e9), (3.1e9, -100.0, 10.6e9),
                                                 (10.6e9, 0.0, 3.1e9), (10.6e9, 100.0, 3.1e9)])
def test_s21_minimum_at_band_edge(tmp_path, edge, offset, other):
    frequency = SPARAM_SWEEP.copy()
    s = np.tile(np.array([[0.1, 0.01], [4.0, 0.1]], dtype=complex), (len(frequency), 1, 1))
    at_edge = int(np.argmin(np.abs(frequency - edge)))
    frequency[at_edge] += offset
    s[at_edge, 1, 0] = 2.0
    s[np.argmin(np.abs(frequency - other)), 1, 0] = 3.0
    s[np.argmin(np.abs(frequency - 3.05e9)), 1, 0] = 1.0
    s[np.argmin(np.abs(frequency - 10.65e9)), 1, 0] = 1.0
    write_sparam(tmp_path, frequency, s)

    figures = figures_of(run("sparam", tmp_path))
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-3)


@pytest.mark.parametrize("edge, offset, other", [(3.1e9, 0.0, 10.6e9), (3.1e9, -100.0, 10.6e9),
                                                 (10.6e9, 0.0, 3.1e9), (10.6e9, 100.0, 3.1e9)])
def test_s21_maximum_at_band_edge(tmp_path, edge, offset, other):
    frequency = SPARAM_SWEEP.copy()
    s = np.tile(np.array([[0.1, 0.01], [2.0, 0.1]], dtype=complex), (len(frequency), 1, 1))
    at_edge = int(np.argmin(np.abs(frequency - edge)))
    frequency[at_edge] += offset
    s[at_edge, 1, 0] = 4.0
    s[np.argmin(np.abs(frequency - other)), 1, 0] = 3.0
    s[np.argmin(np.abs(frequency - 3.05e9)), 1, 0] = 8.0
    s[np.argmin(np.abs(frequency - 10.65e9)), 1, 0] = 8.0
    write_sparam(tmp_path, frequency, s)

    figures = figures_of(run("sparam", tmp_path))
    assert figures["s21_max_db"] == pytest.approx(20 * math.log10(4.0), abs=1e-3)
    assert figures["s21_ripple_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-3)


def test_s21_ripple_of_known_shape(tmp_path):
    # 12 dB +- 1.5 dB, peaks at 3.1, 5.6, 8.1 and 10.6 GHz, troughs at 4.35, 6.85 and 9.35 GHz
    frequency = SPARAM_SWEEP
    gain_db = 12 + 1.5 * np.cos(2 * np.pi * (frequency - 3.1e9) / 2.5e9)
    outside = (frequency < 3.1e9 - 1e3) | (frequency > 10.6e9 + 1e3)
    gain_db[outside] = np.where(frequency[outside] < 3.1e9, 20.0, 2.0)
    s = np.tile(np.array([[0.1, 0.01], [1.0, 0.1]], dtype=complex), (len(frequency), 1, 1))
    s[:, 1, 0] = 10 ** (gain_db / 20)
    write_sparam(tmp_path, frequency, s)

    figures = figures_of(run("sparam", tmp_path))
    assert figures["s21_max_db"] == pytest.approx(13.5, abs=1e-3)
    assert figures["s21_min_db"] == pytest.approx(10.5, abs=1e-3)
    assert figures["s21_ripple_db"] == pytest.approx(3.0, abs=1e-3)


# group delay

@pytest.mark.parametrize("delay", [100e-12, 1e-9])
@pytest.mark.parametrize("gain", [2.0, -2.0])
def test_group_delay_of_delay_line(tmp_path, delay, gain):
    # 1 ns turns S21 by 0.31 rad a step and wraps its phase 30 times over the sweep
    s = np.tile(np.array([[0.1, 0.01], [1.0, 0.1]], dtype=complex), (len(SPARAM_SWEEP), 1, 1))
    s[:, 1, 0] = gain * np.exp(-2j * np.pi * SPARAM_SWEEP * delay)
    write_sparam(tmp_path, SPARAM_SWEEP, s)

    figures = figures_of(run("sparam", tmp_path))
    assert figures["gd_min_ps"] == pytest.approx(delay * 1e12, abs=0.01)
    assert figures["gd_max_ps"] == pytest.approx(delay * 1e12, abs=0.01)
    assert figures["gd_variation_ps"] == pytest.approx(0.0, abs=0.005)


def lowpass_delay(frequency, tau):
    omega_tau = 2 * np.pi * frequency * tau
    return tau / (1 + omega_tau ** 2)


def test_group_delay_of_first_order_lowpass(tmp_path):
    # S21 = 1 / (1 + j w tau): the delay is positive and falls with frequency,
    # 9.634 ps at 3.1 GHz and 6.927 ps at 10.6 GHz for tau = 10 ps
    tau = 10e-12
    s = np.tile(np.array([[0.1, 0.01], [1.0, 0.1]], dtype=complex), (len(SPARAM_SWEEP), 1, 1))
    s[:, 1, 0] = 1 / (1 + 2j * np.pi * SPARAM_SWEEP * tau)
    write_sparam(tmp_path, SPARAM_SWEEP, s)

    figures = figures_of(run("sparam", tmp_path))
    high = lowpass_delay(3.1e9, tau) * 1e12
    low = lowpass_delay(10.6e9, tau) * 1e12
    assert figures["gd_max_ps"] == pytest.approx(high, abs=0.005)
    assert figures["gd_min_ps"] == pytest.approx(low, abs=0.005)
    assert figures["gd_variation_ps"] == pytest.approx((high - low) / 2, abs=0.005)


def test_group_delay_at_ends_of_sweep():
    # a sweep that stops at the band edges leaves one-sided differences there
    frequency = np.linspace(3.1e9, 10.6e9, 151)
    tau = 10e-12
    s21 = 1 / (1 + 2j * np.pi * frequency * tau)
    delay = sparam.group_delay(frequency, s21, 3.1e9, 10.6e9)
    assert delay.size == 151
    np.testing.assert_allclose(delay, lowpass_delay(frequency, tau), rtol=1e-4)

    delay = sparam.group_delay(frequency, 3 * np.exp(-2j * np.pi * frequency * 250e-12), 3.1e9, 10.6e9)
    np.testing.assert_allclose(delay, 250e-12, rtol=1e-6)


def test_group_delay_needs_three_points():
    frequency = np.array([3.1e9, 10.6e9])
    with pytest.raises(MeasureError, match="too few"):
        sparam.group_delay(frequency, np.ones(2, dtype=complex), 3.1e9, 10.6e9)


@pytest.mark.parametrize("at", [3.05e9, 10.6e9])
def test_phase_jump_at_band_fails(tmp_path, at):
    s = np.tile(np.array([[0.1, 0.01], [2.0, 0.1]], dtype=complex), (len(SPARAM_SWEEP), 1, 1))
    s[SPARAM_SWEEP > at + 1e3, 1, 0] *= -1
    write_sparam(tmp_path, SPARAM_SWEEP, s)
    assert_fails(run("sparam", tmp_path), "too coarse")


def test_phase_jump_outside_band_is_ignored(tmp_path):
    s = np.tile(np.array([[0.1, 0.01], [2.0, 0.1]], dtype=complex), (len(SPARAM_SWEEP), 1, 1))
    s[SPARAM_SWEEP > 10.65e9 + 1e3, 1, 0] *= -1
    s[SPARAM_SWEEP < 3.05e9 - 1e3, 1, 0] *= -1
    write_sparam(tmp_path, SPARAM_SWEEP, s)
    figures = figures_of(run("sparam", tmp_path))
    assert figures["gd_max_ps"] == pytest.approx(0.0, abs=1e-3)


def test_delay_too_long_for_sweep_fails(tmp_path):
    # 6 ns turns S21 by 1.9 rad in 50 MHz
    s = np.tile(np.array([[0.1, 0.01], [1.0, 0.1]], dtype=complex), (len(SPARAM_SWEEP), 1, 1))
    s[:, 1, 0] = np.exp(-2j * np.pi * SPARAM_SWEEP * 6e-9)
    write_sparam(tmp_path, SPARAM_SWEEP, s)
    assert_fails(run("sparam", tmp_path), "too coarse")


def test_reader_layout(tmp_path):
    # two complex vectors as ngspice 45 wrdata writes them, each led by its own scale column
    path = tmp_path / "sparam_port1.txt"
    path.write_text(
        " 3.10000000e+09  2.50000000e-01 -1.25000000e-01  3.10000000e+09 -5.00000000e-01  7.50000000e-02 \n"
        " 3.15000000e+09  2.60000000e-01  1.00000000e-03  3.15000000e+09  4.00000000e-01 -2.00000000e-03 \n")
    frequency, (first, second) = read_wrdata(path, 2)
    np.testing.assert_array_equal(frequency, [3.1e9, 3.15e9])
    np.testing.assert_array_equal(first, [0.25 - 0.125j, 0.26 + 0.001j])
    np.testing.assert_array_equal(second, [-0.5 + 0.075j, 0.4 - 0.002j])

    path = tmp_path / "noise_onoise.txt"
    path.write_text(" 3.10000000e+09  3.87175677e-10 \n 3.15000000e+09  3.87175678e-10 \n")
    frequency, (onoise,) = read_wrdata(path, 1, complex_values=False)
    np.testing.assert_array_equal(onoise, [3.87175677e-10, 3.87175678e-10])


def noise_factor(onoise, gain, rs):
    return 1 + onoise ** 2 / (4 * BOLTZMANN * 290 * rs * abs(gain) ** 2)


@pytest.mark.parametrize("rs", [50.0, 75.0])
def test_noise_figure_and_source_resistance(tmp_path, rs):
    onoise = np.full(NOISE_SWEEP.shape, 2e-10)
    centre = int(np.argmin(np.abs(NOISE_SWEEP - 6.85e9)))
    onoise[centre] = 3e-10
    onoise[-1] = 4e-10
    gain = 0.5 - 0.25j
    write_noise(tmp_path, NOISE_SWEEP, onoise, gain)

    options = [] if rs == 50.0 else ["--rs", str(rs)]
    figures = figures_of(run("noise", tmp_path, *options))
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(noise_factor(4e-10, gain, rs)), abs=1e-3)
    assert figures["nf_6g85_db"] == pytest.approx(10 * math.log10(noise_factor(3e-10, gain, rs)), abs=1e-3)


def test_folder_from_environment(tmp_path):
    write_noise(tmp_path, NOISE_SWEEP, 2e-10, 0.5)
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    figures = figures_of(run("noise", env=env))
    assert set(figures) == {"nf_max_db", "nf_6g85_db"}


# failure cases

def sparam_case(folder):
    return write_sparam(folder, SPARAM_SWEEP, [[0.1, 0.01], [4.0, 0.1]])


def noise_case(folder):
    return write_noise(folder, NOISE_SWEEP, 2e-10, 0.5)


def twotone_case(folder):
    # y = 10 x - 4216.5 x^3 behind a matched input, -15 dBm intercept
    time = 3e-9 + 2e-12 * np.arange(5001)
    for name, power in [("twotone_low.txt", -45), ("twotone_high.txt", -35)]:
        peak = math.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))
        emf = peak * (np.sin(2 * np.pi * 6.8e9 * time) + np.sin(2 * np.pi * 6.9e9 * time))
        write_wrdata(folder / name, time, [emf, 10 * emf / 2 - 4216.5 * (emf / 2) ** 3])
    return folder


CASES = {
    "sparam": (sparam_case, ["sparam_port1.txt", "sparam_port2.txt"]),
    "noise": (noise_case, ["noise_onoise.txt", "noise_gain.txt"]),
    "twotone": (twotone_case, ["twotone_low.txt", "twotone_high.txt"]),
}


def cut_last_line(text):
    return text[:-12]


def drop_last_rows(text):
    return "".join(text.splitlines(keepends=True)[:-5])


def short_row(text):
    lines = text.splitlines(keepends=True)
    lines[10] = " ".join(lines[10].split()[:-1]) + "\n"
    return "".join(lines)


def garbled_line(text):
    lines = text.splitlines(keepends=True)
    lines[10] = "Error: no such vector\n"
    return "".join(lines)


def bad_number(text):
    lines = text.splitlines(keepends=True)
    fields = lines[10].split()
    fields[1] = "4.0x1e-01"
    lines[10] = " ".join(fields) + "\n"
    return "".join(lines)


def not_a_number(text):
    lines = text.splitlines(keepends=True)
    fields = lines[10].split()
    fields[1] = "nan"
    lines[10] = " ".join(fields) + "\n"
    return "".join(lines)


def empty(text):
    return ""


CORRUPTIONS = [cut_last_line, drop_last_rows, short_row, garbled_line, bad_number, not_a_number, empty]


@pytest.mark.parametrize("command", sorted(CASES))
def test_intact_case_passes(tmp_path, command):
    make, names = CASES[command]
    figures = figures_of(run(command, make(tmp_path)))
    assert figures
    if command == "twotone":
        assert figures["iip3_dbm"] == pytest.approx(-15.13, abs=0.01)


@pytest.mark.parametrize("corrupt", CORRUPTIONS, ids=lambda function: function.__name__)
@pytest.mark.parametrize("command, position", [("sparam", 0), ("sparam", 1), ("noise", 0), ("noise", 1),
                                               ("twotone", 0), ("twotone", 1)])
def test_damaged_file_fails(tmp_path, command, position, corrupt):
    make, names = CASES[command]
    path = make(tmp_path) / names[position]
    path.write_text(corrupt(path.read_text()))
    assert_fails(run(command, tmp_path), names[position])


@pytest.mark.parametrize("command, position", [("sparam", 0), ("sparam", 1), ("noise", 0), ("noise", 1),
                                               ("twotone", 0), ("twotone", 1)])
def test_missing_file_fails(tmp_path, command, position):
    make, names = CASES[command]
    (make(tmp_path) / names[position]).unlink()
    assert_fails(run(command, tmp_path), names[position], "not found")


def test_sparam_runs_on_different_grids_fail(tmp_path):
    sparam_case(tmp_path)
    shifted = SPARAM_SWEEP + 10e6
    write_wrdata(tmp_path / "sparam_port2.txt", shifted, [np.full(shifted.shape, 0.005 + 0j), np.full(shifted.shape, 0.55 + 0j)])
    assert_fails(run("sparam", tmp_path), "sparam_port1.txt", "sparam_port2.txt")


def test_sparam_runs_of_different_length_fail(tmp_path):
    sparam_case(tmp_path)
    longer = np.linspace(0.5e9, 30e9, 1181)
    write_wrdata(tmp_path / "sparam_port2.txt", longer, [np.full(longer.shape, 0.005 + 0j), np.full(longer.shape, 0.55 + 0j)])
    assert_fails(run("sparam", tmp_path), "sparam_port1.txt", "sparam_port2.txt")


def test_noise_files_on_different_grids_fail(tmp_path):
    noise_case(tmp_path)
    coarse = np.linspace(3.1e9, 10.6e9, 76)
    write_wrdata(tmp_path / "noise_gain.txt", coarse, [np.full(coarse.shape, 0.5 + 0j)])
    assert_fails(run("noise", tmp_path), "noise_onoise.txt", "noise_gain.txt")


def test_band_not_covered_fails(tmp_path):
    short = np.linspace(0.5e9, 10.55e9, 202)
    write_sparam(tmp_path, short, [[0.1, 0.01], [4.0, 0.1]])
    assert_fails(run("sparam", tmp_path), "does not cover")


def test_missing_centre_point_fails(tmp_path):
    # 100 MHz steps from 3.1 GHz step over 6.85 GHz
    coarse = np.linspace(3.1e9, 10.6e9, 76)
    write_noise(tmp_path, coarse, 2e-10, 0.5)
    assert_fails(run("noise", tmp_path), "6.85 GHz")


def test_missing_folder_fails(tmp_path):
    assert_fails(run("sparam", tmp_path / "absent"), "absent", "not found")


def test_no_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    for command in CASES:
        assert_fails(run(command, env=env), "SIGNOFF_DIR")
