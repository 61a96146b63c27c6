"""S-parameters and stability of a two-port from two driven AC runs."""

from pathlib import Path

import numpy as np
import skrf

from rfmeasure.band import band_mask, band_max, band_min
from rfmeasure.files import MeasureError, check_same_grid, read_wrdata

Z0 = 50.0
EMF = 1.0
SIGNAL_BAND = (3.1e9, 10.6e9)
STABILITY_BAND = (0.5e9, 30e9)

# a turn near pi between neighbouring points unwraps either way, so the
# group delay is refused well before that
MAX_PHASE_STEP = np.pi / 2


def read_network(directory, prefix="sparam"):
    """Build the network from PREFIX_port1.txt and PREFIX_port2.txt."""
    first = Path(directory) / f"{prefix}_port1.txt"
    second = Path(directory) / f"{prefix}_port2.txt"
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


def group_delay(frequency, s21, low, high):
    """-d(phase)/d(omega) of S21 at the points inside [low, high], in seconds."""
    frequency = np.asarray(frequency, dtype=float)
    inside = band_mask(frequency, low, high)
    if frequency.size < 3:
        raise MeasureError(f"{frequency.size} frequency points are too few for a group delay")

    phase = np.unwrap(np.angle(s21))
    steps = np.abs(np.diff(phase))
    # only the steps that reach a point of the band bear on its derivative
    steps[~(inside[:-1] | inside[1:])] = 0
    worst = int(np.argmax(steps))
    if steps[worst] > MAX_PHASE_STEP:
        raise MeasureError(
            f"S21 turns by {steps[worst]:.2f} rad from {frequency[worst] / 1e9:g} to "
            f"{frequency[worst + 1] / 1e9:g} GHz, too coarse a sweep for its group delay")

    # the whole sweep is differentiated, so a band edge uses its neighbour outside the band
    # and only an edge at the end of the sweep takes a one-sided difference
    delay = -np.gradient(phase, 2 * np.pi * frequency, edge_order=2)
    return delay[inside]


def figures(network):
    frequency = network.f
    with np.errstate(divide="ignore"):
        magnitude_db = 20 * np.log10(np.abs(network.s))
    s21_min = band_min(frequency, magnitude_db[:, 1, 0], *SIGNAL_BAND)
    s21_max = band_max(frequency, magnitude_db[:, 1, 0], *SIGNAL_BAND)
    delay_ps = group_delay(frequency, network.s[:, 1, 0], *SIGNAL_BAND) * 1e12
    return {
        "s21_min_db": s21_min,
        "s21_max_db": s21_max,
        "s21_ripple_db": s21_max - s21_min,
        "gd_min_ps": float(delay_ps.min()),
        "gd_max_ps": float(delay_ps.max()),
        "gd_variation_ps": float(delay_ps.max() - delay_ps.min()) / 2,
        "s11_max_db": band_max(frequency, magnitude_db[:, 0, 0], *SIGNAL_BAND),
        "s22_max_db": band_max(frequency, magnitude_db[:, 1, 1], *SIGNAL_BAND),
        "s12_max_db": band_max(frequency, magnitude_db[:, 0, 1], *SIGNAL_BAND),
        "k_min": band_min(frequency, network.stability, *STABILITY_BAND),
        "mu_min": band_min(frequency, mu_factor(network), *STABILITY_BAND),
    }
