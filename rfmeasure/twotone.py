"""Third-order intercept of a two-port from two-tone transient runs at two input powers.

IIP3 is the available power of one tone at the input where the extrapolated
output of that tone and of its third-order product meet,
Pin + (P_tone - P_IM3) / 2. Every figure takes the weaker of the two output
tones and the stronger of the two products, and ``iip3_dbm`` is the lower of
the intercepts found at the two powers.

Between the two powers the products must grow by 3 dB for each dB of input,
within SLOPE_TOLERANCE. Otherwise the run fails and prints no intercept,
because a product at any other slope is numerical floor, compression or a
higher-order term, and no third-order intercept can be read from it.
"""

from pathlib import Path

import numpy as np

from rfmeasure.files import MeasureError, read_wrdata

R_SOURCE = 50.0
R_LOAD = 50.0
TONES = (6.80e9, 6.90e9)
RUNS = ("twotone_low.txt", "twotone_high.txt")

SLOPE_TOLERANCE = 0.5
# the two tones of a run must carry the same power, and the runs must lie apart
TONE_BALANCE_DB = 0.1
LEAST_POWER_STEP_DB = 3.0
# share of a period by which the window may miss a whole number of periods
PERIOD_TOLERANCE = 1e-3


def products(tones):
    return (2 * tones[0] - tones[1], 2 * tones[1] - tones[0])


def read_run(path, tones=TONES):
    """Return (step, emf, output) over the whole periods of one run."""
    time, (emf, output) = read_wrdata(path, 2, complex_values=False, scale="time")
    if time.size < 3:
        raise MeasureError(f"{path}: {time.size} time points are too few")

    span = time[-1] - time[0]
    step = span / (time.size - 1)
    # wrdata keeps nine digits, so a uniform grid comes back a little uneven
    if np.max(np.abs(np.diff(time) - step)) > 0.01 * step:
        raise MeasureError(f"{path}: time points are not evenly spaced")

    for frequency in tuple(tones) + products(tones):
        periods = span * frequency
        if periods < 1 or abs(periods - round(periods)) > PERIOD_TOLERANCE:
            raise MeasureError(
                f"{path}: a span of {span * 1e9:g} ns holds {periods:.3f} periods "
                f"at {frequency / 1e9:g} GHz, not a whole number")
        if frequency * step >= 0.5:
            raise MeasureError(f"{path}: a step of {step * 1e12:g} ps is too coarse for {frequency / 1e9:g} GHz")

    # the last sample repeats the first one period-wise
    return step, emf[:-1], output[:-1]


def amplitude(samples, step, frequency):
    """Peak amplitude of one whole-period component."""
    phase = 2 * np.pi * frequency * step * np.arange(samples.size)
    return 2 * abs(np.dot(samples, np.exp(-1j * phase))) / samples.size


def dbm(peak, resistance):
    return 10 * np.log10(peak ** 2 / (2 * resistance) / 1e-3)


def levels(path, tones=TONES):
    """Return (input, tone, product) in dBm: available input power per tone, weaker output tone, stronger product."""
    step, emf, output = read_run(path, tones)

    available = []
    for frequency in tones:
        peak = amplitude(emf, step, frequency)
        if peak == 0:
            raise MeasureError(f"{path}: no source tone at {frequency / 1e9:g} GHz")
        # a source of EMF E through R delivers E^2 / 8R to a matched load
        available.append(dbm(peak / 2, R_SOURCE))
    if abs(available[0] - available[1]) > TONE_BALANCE_DB:
        raise MeasureError(
            f"{path}: source tones of {available[0]:.2f} and {available[1]:.2f} dBm are not equal")

    frequencies = tuple(tones) + products(tones)
    peaks = [amplitude(output, step, frequency) for frequency in frequencies]
    for frequency, peak in zip(frequencies, peaks):
        if peak == 0:
            raise MeasureError(f"{path}: nothing at {frequency / 1e9:g} GHz in the output")
    return float(np.mean(available)), float(dbm(min(peaks[:2]), R_LOAD)), float(dbm(max(peaks[2:]), R_LOAD))


def figures(directory, tones=TONES):
    (low_in, low_tone, low_product), (high_in, high_tone, high_product) = (
        levels(Path(directory) / name, tones) for name in RUNS)
    if high_in - low_in < LEAST_POWER_STEP_DB:
        raise MeasureError(
            f"{RUNS[1]} is driven at {high_in:.2f} dBm, less than {LEAST_POWER_STEP_DB:g} dB "
            f"above {RUNS[0]} at {low_in:.2f} dBm")

    slope = (high_product - low_product) / (high_in - low_in)
    if abs(slope - 3) > SLOPE_TOLERANCE:
        raise MeasureError(
            f"the third-order products grow by {slope:.2f} dB per dB of input from {low_in:.2f} "
            f"to {high_in:.2f} dBm, not by 3, so they give no third-order intercept")

    low_iip3 = low_in + (low_tone - low_product) / 2
    high_iip3 = high_in + (high_tone - high_product) / 2
    low_gain = low_tone - low_in
    high_gain = high_tone - high_in
    return {
        "iip3_dbm": min(low_iip3, high_iip3),
        "iip3_low_dbm": low_iip3,
        "iip3_high_dbm": high_iip3,
        "im3_slope": slope,
        "pin_low_dbm": low_in,
        "pin_high_dbm": high_in,
        "gain_db": low_gain,
        "compression_db": low_gain - high_gain,
    }
