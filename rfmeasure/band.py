"""Band limits of a swept figure."""

import numpy as np

from rfmeasure.files import MeasureError

# wrdata prints nine digits, so an edge such as 3.1 GHz can come back a few hertz off
TOLERANCE = 1e3


def band_mask(frequency, low, high):
    """Points inside [low, high], after checking that the sweep covers the band."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size == 0:
        raise MeasureError("no frequency points")
    if frequency.min() > low + TOLERANCE or frequency.max() < high - TOLERANCE:
        raise MeasureError(
            f"sweep {frequency.min() / 1e9:g} to {frequency.max() / 1e9:g} GHz "
            f"does not cover the band {low / 1e9:g} to {high / 1e9:g} GHz")
    return (frequency >= low - TOLERANCE) & (frequency <= high + TOLERANCE)


def band_min(frequency, values, low, high):
    return float(np.min(np.asarray(values)[band_mask(frequency, low, high)]))


def band_max(frequency, values, low, high):
    return float(np.max(np.asarray(values)[band_mask(frequency, low, high)]))


def value_at(frequency, values, target):
    """Value at a swept point, which must exist."""
    hits = np.flatnonzero(np.abs(np.asarray(frequency, dtype=float) - target) <= TOLERANCE)
    if hits.size == 0:
        raise MeasureError(f"no point at {target / 1e9:g} GHz")
    return float(np.asarray(values)[hits[0]])
