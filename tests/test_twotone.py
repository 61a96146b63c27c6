import math
import re
import subprocess
import sys

import numpy as np
import pytest

from rfmeasure import MeasureError, twotone, write_wrdata

STEP = 2e-12
START = 3e-9
SPAN = 10e-9
LOW_TONE, HIGH_TONE = 6.8e9, 6.9e9
LOW_PRODUCT, HIGH_PRODUCT = 6.7e9, 7.0e9
FIGURE_LINE = re.compile(r"^\s*\w+\s*=")


def run(folder):
    return subprocess.run([sys.executable, "-m", "rfmeasure", "twotone", "--dir", str(folder)],
                          capture_output=True, text=True)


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
    for word in words:
        assert word in result.stderr, result.stderr


def grid(step=STEP, span=SPAN):
    return START + step * np.arange(round(span / step) + 1)


def emf_peak(power_dbm):
    """EMF of one tone that makes power_dbm available from 50 ohm."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (power_dbm / 10))


def output_peak(power_dbm):
    """Peak voltage of power_dbm in 50 ohm."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (power_dbm / 10))


def tones(time, peak, frequencies=(LOW_TONE, HIGH_TONE)):
    return sum(peak * np.sin(2 * np.pi * frequency * time + 0.3 * number)
               for number, frequency in enumerate(frequencies))


def write_run(folder, name, time, emf, output):
    write_wrdata(folder / name, time, [emf, output])


# cubic two-port y = a1 x + a3 x^3, x being the matched input voltage, half the EMF
A1 = 10.0
A3 = -4216.5
POWERS = (-45.0, -35.0)


def cubic_iip3_dbm(a1, a3):
    # x peak at the intercept: a1 X = (3/4) |a3| X^3, available power X^2 / (2 50 ohm)
    return 10 * math.log10((4 / 3) * abs(a1 / a3) / 100 / 1e-3)


def cubic_run_iip3_dbm(a1, a3, power_dbm):
    """Intercept read at one power, with the tone compressed by (9/4) a3 X^3."""
    x = emf_peak(power_dbm) / 2
    tone = abs(a1 * x + 9 / 4 * a3 * x ** 3)
    product = 3 / 4 * abs(a3) * x ** 3
    return power_dbm + 10 * math.log10(tone / product)


def write_cubic(folder, a1=A1, a3=A3, powers=POWERS):
    time = grid()
    for name, power in zip(twotone.RUNS, powers):
        emf = tones(time, emf_peak(power))
        x = emf / 2
        write_run(folder, name, time, emf, a1 * x + a3 * x ** 3)
    return folder


def test_cubic_closed_form(tmp_path):
    figures = figures_of(run(write_cubic(tmp_path)))

    assert set(figures) == {"iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "im3_slope",
                            "pin_low_dbm", "pin_high_dbm", "gain_db", "compression_db"}
    assert cubic_iip3_dbm(A1, A3) == pytest.approx(-15.0, abs=0.01)
    low = cubic_run_iip3_dbm(A1, A3, POWERS[0])
    high = cubic_run_iip3_dbm(A1, A3, POWERS[1])
    assert figures["iip3_low_dbm"] == pytest.approx(low, abs=0.01)
    assert figures["iip3_high_dbm"] == pytest.approx(high, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(min(low, high), abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(-15.0, abs=0.2)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert figures["pin_low_dbm"] == pytest.approx(-45.0, abs=0.01)
    assert figures["pin_high_dbm"] == pytest.approx(-35.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(A1), abs=0.05)
    assert figures["compression_db"] == pytest.approx(
        20 * math.log10((1 + 9 / 4 * A3 / A1 * (emf_peak(-45) / 2) ** 2) /
                        (1 + 9 / 4 * A3 / A1 * (emf_peak(-35) / 2) ** 2)), abs=0.01)


@pytest.mark.parametrize("a3, expected", [(-4216.5, -15.0), (-421.65, -5.0), (42165.0, -25.0)])
def test_cubic_intercept_follows_a3(tmp_path, a3, expected):
    # tenfold a3 moves the intercept by 10 dB, and its sign does not matter
    figures = figures_of(run(write_cubic(tmp_path, a3=a3, powers=(-55.0, -45.0))))
    assert cubic_iip3_dbm(A1, a3) == pytest.approx(expected, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.3)


def write_levels(folder, tone_dbm, product_dbm, powers=POWERS):
    """Output tones and products at set levels in dBm, the products growing 3 dB per dB."""
    time = grid()
    for name, power in zip(twotone.RUNS, powers):
        rise = power - powers[0]
        output = (tones(time, output_peak(tone_dbm[0] + rise), [LOW_TONE])
                  + tones(time, output_peak(tone_dbm[1] + rise), [HIGH_TONE])
                  + tones(time, output_peak(product_dbm[0] + 3 * rise), [LOW_PRODUCT])
                  + tones(time, output_peak(product_dbm[1] + 3 * rise), [HIGH_PRODUCT]))
        write_run(folder, name, time, tones(time, emf_peak(power)), output)
    return folder


@pytest.mark.parametrize("tone_dbm", [(-20.0, -22.0), (-22.0, -20.0)])
@pytest.mark.parametrize("product_dbm", [(-80.0, -83.0), (-83.0, -80.0)])
def test_worst_tone_and_product(tmp_path, tone_dbm, product_dbm):
    figures = figures_of(run(write_levels(tmp_path, tone_dbm, product_dbm)))

    # weaker tone -22 dBm, stronger product -80 dBm: -45 + 58 / 2
    assert figures["iip3_low_dbm"] == pytest.approx(-16.0, abs=0.01)
    assert figures["iip3_high_dbm"] == pytest.approx(-16.0, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(-16.0, abs=0.01)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(23.0, abs=0.01)
    assert figures["compression_db"] == pytest.approx(0.0, abs=0.01)


def test_lower_intercept_is_reported(tmp_path):
    # products growing 2.8 dB per dB leave the higher power 1 dB better
    time = grid()
    for name, power, product in zip(twotone.RUNS, POWERS, (-85.0, -57.0)):
        output = tones(time, output_peak(power + 20)) + tones(time, output_peak(product), [LOW_PRODUCT, HIGH_PRODUCT])
        write_run(tmp_path, name, time, tones(time, emf_peak(power)), output)
    figures = figures_of(run(tmp_path))
    assert figures["im3_slope"] == pytest.approx(2.8, abs=0.01)
    assert figures["iip3_low_dbm"] == pytest.approx(-15.0, abs=0.01)
    assert figures["iip3_high_dbm"] == pytest.approx(-14.0, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(-15.0, abs=0.01)


# runs that give no intercept

@pytest.mark.parametrize("slope", [2.0, 3.6, 0.0])
def test_slope_far_from_three_fails(tmp_path, slope):
    time = grid()
    for name, power in zip(twotone.RUNS, POWERS):
        product = -80 + slope * (power - POWERS[0])
        output = tones(time, output_peak(power + 20)) + tones(time, output_peak(product), [LOW_PRODUCT, HIGH_PRODUCT])
        write_run(tmp_path, name, time, tones(time, emf_peak(power)), output)
    assert_fails(run(tmp_path), "not by 3")


@pytest.mark.parametrize("span", [9.9e-9, 10.05e-9, 5e-9])
def test_window_of_broken_periods_fails(tmp_path, span):
    # 5 ns holds 34 and 34.5 periods of the tones
    time = grid(span=span)
    for name, power in zip(twotone.RUNS, POWERS):
        emf = tones(time, emf_peak(power))
        write_run(tmp_path, name, time, emf, 5 * emf + 0.1 * emf ** 3)
    assert_fails(run(tmp_path), "twotone_low.txt", "whole number")


def test_uneven_time_grid_fails(tmp_path):
    write_cubic(tmp_path)
    path = tmp_path / twotone.RUNS[1]
    time = grid()
    time[100:] += 0.5 * STEP
    time[-1] = START + SPAN
    emf = tones(time, emf_peak(POWERS[1]))
    write_run(tmp_path, twotone.RUNS[1], time, emf, 5 * emf / 2)
    assert_fails(run(tmp_path), str(path.name), "evenly spaced")


def test_coarse_step_fails(tmp_path):
    # 100 ps samples 7 GHz below its Nyquist rate
    time = grid(step=100e-12)
    for name, power in zip(twotone.RUNS, POWERS):
        emf = tones(time, emf_peak(power))
        write_run(tmp_path, name, time, emf, emf)
    assert_fails(run(tmp_path), "too coarse")


def test_unequal_source_tones_fail(tmp_path):
    write_cubic(tmp_path)
    time = grid()
    emf = tones(time, emf_peak(-45.5), [LOW_TONE]) + tones(time, emf_peak(-45.0), [HIGH_TONE])
    write_run(tmp_path, twotone.RUNS[0], time, emf, A1 * emf / 2 + A3 * (emf / 2) ** 3)
    assert_fails(run(tmp_path), "twotone_low.txt", "not equal")


def test_runs_at_one_power_fail(tmp_path):
    write_cubic(tmp_path, powers=(-40.0, -39.0))
    assert_fails(run(tmp_path), "less than 3 dB above")


def test_swapped_runs_fail(tmp_path):
    write_cubic(tmp_path, powers=(-35.0, -45.0))
    assert_fails(run(tmp_path), "twotone_high.txt")


@pytest.mark.parametrize("gain, message", [(0.0, "nothing at 6.8 GHz"), (5.0, "not by 3")])
def test_no_product_fails(tmp_path, gain, message):
    # a linear output leaves only rounding in the product bins, which grows 1 dB per dB
    time = grid()
    for name, power in zip(twotone.RUNS, POWERS):
        emf = tones(time, emf_peak(power))
        write_run(tmp_path, name, time, emf, gain * emf)
    assert_fails(run(tmp_path), message)


def test_amplitude_of_whole_periods():
    time = grid()[:-1]
    signal = 0.3 * np.cos(2 * np.pi * LOW_TONE * time) + 0.01 * np.sin(2 * np.pi * HIGH_PRODUCT * time)
    assert twotone.amplitude(signal, STEP, LOW_TONE) == pytest.approx(0.3, rel=1e-9)
    assert twotone.amplitude(signal, STEP, HIGH_PRODUCT) == pytest.approx(0.01, rel=1e-9)
    assert twotone.amplitude(signal, STEP, HIGH_TONE) < 1e-12
    assert twotone.amplitude(signal, STEP, LOW_PRODUCT) < 1e-12


def test_too_few_points_fail(tmp_path):
    path = tmp_path / "short.txt"
    write_run(tmp_path, "short.txt", np.array([0.0, 5e-9]), np.zeros(2), np.zeros(2))
    with pytest.raises(MeasureError, match="too few"):
        twotone.read_run(path)
