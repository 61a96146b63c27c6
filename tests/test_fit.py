import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import fit
from rfmeasure import noise, twotone, write_wrdata

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SWEEP = np.linspace(0.5e9, 30e9, 591)
SIGNAL = (SWEEP >= 3.1e9) & (SWEEP <= 10.6e9)

# known cascade: input bandpass and low-pass with a notch, stage2 low-pass
# with a peak and two notches in all four sections, flat buffer
INPUT = fit.Block(3.0, [(0.0, 2.0, 0.0, 2.0, 40.0), (0.2, 0.5, 60.0, 3.0, 90.0)])
STAGE2 = fit.Block(2.0, [(0.0, 0.0, 20.0, 5.0, 25.0), (1.0, 6.0, 36.0, 2.0, 36.0),
                         (0.5, 0.2, 200.0, 6.0, 100.0), (0.4, 0.3, 500.0, 8.0, 400.0)])
BUFFER = fit.Block(0.8, [])
INPUT_NOISE = 1e-19
STAGE2_NOISE = 4e-19


def numerator(block):
    """Product of the section numerators times the gain, highest power first."""
    product = np.array([block.gain])
    for b2, b1, b0, _, _ in block.sections:
        product = np.convolve(product, [b2, b1, b0])
    return product


def test_block_fitted_back():
    known = fit.Block(2.5, [(0.0, 1.2, 0.0, 3.0, 16.0), (0.3, 0.0, 90.0, 4.0, 100.0)])
    block = fit.fit_block(SWEEP, known.response(SWEEP), 2)

    inside = (SWEEP >= 1e9) & (SWEEP <= 20e9)
    ratio = block.response(SWEEP[inside]) / known.response(SWEEP[inside])
    assert np.max(np.abs(ratio - 1)) < 1e-3
    assert block.saturation is None
    assert sorted(section[3:] for section in block.sections) == [
        pytest.approx((3.0, 16.0), rel=1e-6), pytest.approx((4.0, 100.0), rel=1e-6)]
    np.testing.assert_allclose(numerator(block), numerator(known), rtol=1e-6, atol=1e-6)


def test_four_sections_fitted_back():
    block = fit.fit_block(SWEEP, STAGE2.response(SWEEP), 4)

    inside = (SWEEP >= 1e9) & (SWEEP <= 20e9)
    ratio = block.response(SWEEP[inside]) / STAGE2.response(SWEEP[inside])
    assert np.max(np.abs(ratio - 1)) < 1e-3
    assert sorted(section[3:] for section in block.sections) == [
        pytest.approx(section[3:], rel=1e-6) for section in sorted(STAGE2.sections, key=lambda known: known[3:])]


def test_sections_beyond_the_model_fail():
    with pytest.raises(fit.FitError, match="1 to 4"):
        fit.fit_block(SWEEP, STAGE2.response(SWEEP), 5)
    five = fit.Block(1.0, [fit.UNITY_SECTION] * 5)
    with pytest.raises(fit.FitError, match="stage2 has 5 sections"):
        fit.model_card([INPUT, five, BUFFER], 0.0, 0.0)


def test_too_few_sections_fail():
    known = fit.Block(2.5, [(0.0, 1.2, 0.0, 3.0, 16.0), (0.3, 0.0, 90.0, 4.0, 100.0)])
    with pytest.raises(fit.FitError, match="more than 0.2 dB"):
        fit.fit_block(SWEEP, known.response(SWEEP), 1)


# tanh block, checked against a describing function of its own: Simpson's rule
# over a quarter period and bisection
def quarter_period_fundamental(drive):
    theta = np.linspace(0, math.pi / 2, 20001)
    values = np.tanh(drive * np.cos(theta)) * np.cos(theta)
    step = theta[1] - theta[0]
    integral = step / 3 * (values[0] + values[-1] + 4 * values[1:-1:2].sum() + 2 * values[2:-1:2].sum())
    return 4 / math.pi * integral


def one_db_drive():
    low, high = 0.1, 2.0
    for _ in range(60):
        middle = (low + high) / 2
        if quarter_period_fundamental(middle) / middle > 10 ** (-1 / 20):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def test_saturation_and_intercepts():
    gain, saturation = 3.0, 0.7
    amplitude = np.geomspace(0.01, 1.0, 8)
    output = [saturation * quarter_period_fundamental(gain * value / saturation) for value in amplitude]
    assert fit.fit_saturation(gain, amplitude, output) == pytest.approx(saturation, rel=1e-4)

    drive = one_db_drive()
    assert drive == pytest.approx(0.66, abs=0.06)
    assert fit.tanh_p1db(gain, saturation) == pytest.approx(drive * saturation / gain, rel=1e-5)
    assert fit.tanh_iip3(gain, saturation) == pytest.approx(2 * saturation / gain)
    # 0.25 V at the matched port is 0.5 V of EMF, 0.625 mW available
    assert fit.matched_input_dbm(0.25) == pytest.approx(10 * math.log10(0.625), abs=1e-9)


@pytest.mark.parametrize("amplitude, output, message", [
    ([0.01, 0.1], [0.03, 0.3], "at least three"),
    ([0.01, 0.3, 0.1], [0.03, 0.6, 0.3], "must rise"),
    ([0.001, 0.002, 0.004], [0.003, 0.006, 0.012], "does not reach compression"),
])
def test_saturation_sweeps_that_fail(amplitude, output, message):
    with pytest.raises(fit.FitError, match=message):
        fit.fit_saturation(3.0, amplitude, output)


def test_missing_response_file(tmp_path):
    path = tmp_path / "stage2_ac.txt"
    with pytest.raises(fit.FitError, match="stage2_ac.txt"):
        fit.read_response(path)


def test_garbled_response_file(tmp_path):
    path = tmp_path / "stage2_ac.txt"
    write_wrdata(path, SWEEP[:3], [np.ones(3, dtype=complex), np.ones(3, dtype=complex)])
    path.write_text(path.read_text().replace("e+00", "e+0x", 1))
    with pytest.raises(fit.FitError, match="stage2_ac.txt"):
        fit.read_response(path)

    path.write_text("")
    with pytest.raises(fit.FitError, match="stage2_ac.txt"):
        fit.read_response(path)


def test_noise_densities_fitted_back():
    frequency = np.linspace(3.1e9, 10.6e9, 151)
    nf_db = fit.model_noise_figure_db(frequency, INPUT, INPUT_NOISE, 0.0)
    input_density, stage2_density = fit.fit_noise(frequency, nf_db, frequency,
                                                   np.full(frequency.shape, STAGE2_NOISE), INPUT)
    assert input_density == pytest.approx(INPUT_NOISE, rel=1e-9)
    assert stage2_density == pytest.approx(STAGE2_NOISE, rel=1e-9)
    with pytest.raises(fit.FitError, match="no stage2"):
        fit.fit_noise(frequency, nf_db, None, None, INPUT)


# the compiled model in ngspice


def simulate(deck, folder, osdi, card):
    shutil.copy(CASES / deck, folder)
    shutil.copy(osdi, folder / "biora.osdi")
    (folder / "model_card.inc").write_text(card)

    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "error" not in output.lower() and "warning" not in output.lower(), output
    return folder


def test_model_s21(tmp_path, osdi):
    card = fit.model_card([INPUT, STAGE2, BUFFER], 0.0, 0.0)
    simulate("model_ac.cir", tmp_path, osdi, card)

    frequency, s21 = fit.read_response(tmp_path / "model_ac.txt")
    expected = INPUT.response(frequency) * STAGE2.response(frequency) * BUFFER.response(frequency)
    assert np.max(np.abs(20 * np.log10(np.abs(s21 / expected)))) < 0.01
    assert np.max(np.abs(np.angle(s21 / expected, deg=True))) < 0.1


def test_model_noise_figure(tmp_path, osdi):
    card = fit.model_card({"input": INPUT, "stage2": STAGE2, "buffer": BUFFER}, INPUT_NOISE, STAGE2_NOISE)
    simulate("model_noise.cir", tmp_path, osdi, card)

    frequency, factor = noise.noise_factor(tmp_path)
    expected = fit.model_noise_figure_db(frequency, INPUT, INPUT_NOISE, STAGE2_NOISE)
    assert np.max(np.abs(10 * np.log10(factor) - expected)) < 0.05
    # the stage2 term must show, rising where the input block's gain falls
    assert expected.max() - expected.min() > 1.0


def test_model_two_tone_intercept(tmp_path, osdi):
    gain, saturation = 4.0, 0.5
    card = fit.model_card([fit.Block(gain, [], saturation), fit.Block(1.0, []), fit.Block(1.0, [])], 0.0, 0.0)
    simulate("model_twotone.cir", tmp_path, osdi, card)

    figures = twotone.figures(tmp_path)
    expected = fit.matched_input_dbm(fit.tanh_iip3(gain, saturation))
    assert expected == pytest.approx(-2.04, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.5)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.05)
