"""Noise figure of a two-port from an ngspice noise run and an AC run."""

from pathlib import Path

import numpy as np

from rfmeasure.band import band_max, value_at
from rfmeasure.files import MeasureError, check_same_grid, read_wrdata

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
EMF = 1.0
SIGNAL_BAND = (3.1e9, 10.6e9)
CENTRE = 6.85e9


def noise_factor(directory, rs=50.0):
    """Return (frequency, F) from noise_onoise.txt and noise_gain.txt."""
    spectrum_path = Path(directory) / "noise_onoise.txt"
    gain_path = Path(directory) / "noise_gain.txt"
    frequency, (onoise,) = read_wrdata(spectrum_path, 1, complex_values=False)
    frequency_gain, (vout,) = read_wrdata(gain_path, 1)
    check_same_grid(spectrum_path, frequency, gain_path, frequency_gain)

    gain_squared = np.abs(vout / EMF) ** 2
    if np.any(gain_squared == 0):
        raise MeasureError(f"{gain_path}: zero voltage gain, noise figure undefined")

    # the source is taken at 290 K whatever temperature the bench simulated
    source_noise = 4 * BOLTZMANN * REFERENCE_TEMPERATURE * rs
    return frequency, 1 + onoise ** 2 / (source_noise * gain_squared)


def figures(frequency, factor):
    nf_db = 10 * np.log10(factor)
    return {
        "nf_max_db": band_max(frequency, nf_db, *SIGNAL_BAND),
        "nf_6g85_db": value_at(frequency, nf_db, CENTRE),
    }
