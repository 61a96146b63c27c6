"""S-parameters and stability of a two-port from two driven AC runs."""

from pathlib import Path

import numpy as np
import skrf

from rfmeasure.band import band_max, band_min
from rfmeasure.files import check_same_grid, read_wrdata

Z0 = 50.0
EMF = 1.0
SIGNAL_BAND = (3.1e9, 10.6e9)
STABILITY_BAND = (0.5e9, 30e9)


def read_network(directory):
    """Build the network from sparam_port1.txt and sparam_port2.txt."""
    first = Path(directory) / "sparam_port1.txt"
    second = Path(directory) / "sparam_port2.txt"
    frequency, (v1_first, v2_first) = read_wrdata(first, 2)
    frequency_second, (v1_second, v2_second) = read_wrdata(second, 2)
    check_same_grid(first, frequency, second, frequency_second)

    # the incident wave at a driven port is EMF / 2
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * v1_first / EMF - 1
    s[:, 1, 0] = 2 * v2_first / EMF
    s[:, 0, 1] = 2 * v1_second / EMF
    s[:, 1, 1] = 2 * v2_second / EMF - 1
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0)


def mu_factor(network):
    """Edwards-Sinsky mu of port 1."""
    s11 = network.s[:, 0, 0]
    s12 = network.s[:, 0, 1]
    s21 = network.s[:, 1, 0]
    s22 = network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - np.abs(s11) ** 2) / denominator


def figures(network):
    frequency = network.f
    with np.errstate(divide="ignore"):
        magnitude_db = 20 * np.log10(np.abs(network.s))
    return {
        "s21_min_db": band_min(frequency, magnitude_db[:, 1, 0], *SIGNAL_BAND),
        "s11_max_db": band_max(frequency, magnitude_db[:, 0, 0], *SIGNAL_BAND),
        "s22_max_db": band_max(frequency, magnitude_db[:, 1, 1], *SIGNAL_BAND),
        "s12_max_db": band_max(frequency, magnitude_db[:, 0, 1], *SIGNAL_BAND),
        "k_min": band_min(frequency, network.stability, *STABILITY_BAND),
        "mu_min": band_min(frequency, mu_factor(network), *STABILITY_BAND),
    }
