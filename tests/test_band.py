import numpy as np
import pytest

from rfmeasure import MeasureError
from rfmeasure.band import band_max, band_min, value_at

LOW = 3.1e9
HIGH = 10.6e9


def sweep():
    # 3.0 to 10.7 GHz in 50 MHz steps, one point beyond each edge
    return np.linspace(3.0e9, 10.7e9, 155)


def index(frequency, target):
    return int(np.argmin(np.abs(frequency - target)))


@pytest.mark.parametrize("offset", [0.0, -100.0])
def test_minimum_at_low_edge(offset):
    frequency = sweep()
    frequency[index(frequency, LOW)] += offset
    values = np.zeros_like(frequency)
    values[index(frequency, LOW)] = -4.0
    values[index(frequency, HIGH)] = -3.0
    values[index(frequency, 3.05e9)] = -9.0
    assert band_min(frequency, values, LOW, HIGH) == -4.0


@pytest.mark.parametrize("offset", [0.0, 100.0])
def test_minimum_at_high_edge(offset):
    frequency = sweep()
    frequency[index(frequency, HIGH)] += offset
    values = np.zeros_like(frequency)
    values[index(frequency, LOW)] = -3.0
    values[index(frequency, HIGH)] = -5.0
    values[index(frequency, 3.05e9)] = -9.0
    values[index(frequency, 10.65e9)] = -9.0
    assert band_min(frequency, values, LOW, HIGH) == -5.0


def test_maximum_at_both_edges():
    frequency = sweep()
    values = np.zeros_like(frequency)
    values[index(frequency, 3.05e9)] = 9.0
    values[index(frequency, 10.65e9)] = 9.0

    values[index(frequency, LOW)] = 4.0
    assert band_max(frequency, values, LOW, HIGH) == 4.0

    values[index(frequency, HIGH)] = 5.0
    assert band_max(frequency, values, LOW, HIGH) == 5.0


@pytest.mark.parametrize("first, last", [(3.15e9, 10.6e9), (3.1e9, 10.55e9), (3.0e9, 3.05e9)])
def test_band_not_covered(first, last):
    frequency = np.arange(first, last + 1.0, 50e6)
    with pytest.raises(MeasureError, match="does not cover"):
        band_min(frequency, np.zeros_like(frequency), LOW, HIGH)


def test_value_at_exact_point():
    frequency = sweep()
    values = frequency / 1e9
    assert value_at(frequency, values, 6.85e9) == pytest.approx(6.85)
    with pytest.raises(MeasureError, match="6.87 GHz"):
        value_at(frequency, values, 6.87e9)
