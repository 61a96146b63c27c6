"""Fits of the behavioural model biora_model (model/biora.va) to block runs of the transistor circuit.

Frequencies in a Block are in the model's own unit, s = j f / 1 GHz.
"""

import math
from dataclasses import dataclass

import numpy as np

from rfmeasure.band import band_mask
from rfmeasure.files import MeasureError, read_wrdata
from rfmeasure.twotone import dbm

SIGNAL_BAND = (3.1e9, 10.6e9)
CENTRE = 6.85e9
FREQUENCY_UNIT = 1e9
BLOCK_NAMES = ("input", "stage2", "buffer")
COEFFICIENT_NAMES = ("b2", "b1", "b0", "a1", "a0")
MAX_SECTIONS = 4
UNITY_SECTION = (1.0, 1.0, 1.0, 1.0, 1.0)
# the model's default, a limiter that never acts at the model's levels
LINEAR_SATURATION = 1e3
BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
SOURCE_RESISTANCE = 50.0

# vector fitting
ITERATIONS = 30
TAIL_WEIGHT = 0.1

# describing function of tanh; the trapezoid rule over a whole period converges
# exponentially for a smooth periodic integrand, so this is exact to rounding
# for drives up to several hundred
PERIOD_POINTS = 8192
SATURATION_GRID = 200
LEAST_COMPRESSION_DB = 0.5


class FitError(Exception):
    """Data that cannot be fitted or a fit outside its bound."""


@dataclass
class Block:
    gain: float
    sections: list
    saturation: float | None = None

    def response(self, frequency):
        s = 1j * np.asarray(frequency, dtype=float) / FREQUENCY_UNIT
        value = np.full(s.shape, self.gain, dtype=complex)
        for b2, b1, b0, a1, a0 in self.sections:
            value *= (b2 * s ** 2 + b1 * s + b0) / (s ** 2 + a1 * s + a0)
        return value


def read_response(path):
    """Return (frequency, b / a) from ``wrdata FILE v(a) v(b)`` of an AC run."""
    try:
        frequency, (reference, response) = read_wrdata(path, 2)
    except MeasureError as error:
        raise FitError(str(error)) from None
    if np.any(reference == 0):
        raise FitError(f"{path}: the first vector is zero at some frequency, no ratio")
    return frequency, response / reference


def _band_points(frequency, low, high):
    try:
        return band_mask(frequency, low, high)
    except MeasureError as error:
        raise FitError(str(error)) from None


# vector fitting with real coefficients

def _basis(s, poles):
    """One column per real coefficient: a real pole gives one, a pole pair (positive imaginary part) two."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.array(columns).T


def _state_space(poles):
    size = sum(1 if pole.imag == 0 else 2 for pole in poles)
    matrix = np.zeros((size, size))
    vector = np.zeros(size)
    row = 0
    for pole in poles:
        if pole.imag == 0:
            matrix[row, row] = pole.real
            vector[row] = 1
            row += 1
        else:
            matrix[row:row + 2, row:row + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            vector[row] = 2
            row += 2
    return matrix, vector


def _solve(matrix, target, weight):
    """Weighted least squares of a complex system in real unknowns."""
    rows = matrix * weight[:, None]
    rows = np.vstack([rows.real, rows.imag])
    scale = np.linalg.norm(rows, axis=0)
    scale[scale == 0] = 1
    rhs = np.concatenate([(target * weight).real, (target * weight).imag])
    solution = np.linalg.lstsq(rows / scale, rhs, rcond=None)[0]
    return solution / scale


def _stable_poles(values):
    """Poles with the right half-plane mirrored, one entry per conjugate pair."""
    poles = []
    for value in values:
        value = complex(-abs(value.real), value.imag)
        if abs(value.imag) <= 1e-9 * abs(value):
            poles.append(complex(value.real, 0))
        elif value.imag > 0:
            poles.append(value)
    return poles


def _vector_fit(s, response, weight, order):
    """Return (poles, coefficients, constant) of response = constant + sum over the basis."""
    start = np.geomspace(abs(s).min(), abs(s).max(), order // 2)
    poles = [complex(-peak / 100, peak) for peak in start]
    for _ in range(ITERATIONS):
        basis = _basis(s, poles)
        count = basis.shape[1]
        system = np.hstack([basis, np.ones((s.size, 1)), -response[:, None] * basis])
        solution = _solve(system, response, weight)
        matrix, vector = _state_space(poles)
        poles = _stable_poles(np.linalg.eigvals(matrix - np.outer(vector, solution[count + 1:])))

    basis = _basis(s, poles)
    solution = _solve(np.hstack([basis, np.ones((s.size, 1))]), response, weight)
    return poles, solution[:-1], solution[-1]


def _numerator_roots(poles, coefficients, constant):
    every_pole = []
    residues = []
    position = 0
    for pole in poles:
        if pole.imag == 0:
            every_pole.append(pole)
            residues.append(coefficients[position])
            position += 1
        else:
            residue = complex(coefficients[position], coefficients[position + 1])
            every_pole += [pole, pole.conjugate()]
            residues += [residue, residue.conjugate()]
            position += 2
    numerator = constant * np.poly(every_pole)
    for number, residue in enumerate(residues):
        numerator = numerator + np.concatenate([[0], residue * np.poly(np.delete(every_pole, number))])
    numerator = np.trim_zeros(numerator.real, "f")
    return np.roots(numerator) if numerator.size > 1 else np.array([])


def _quadratics(roots):
    """Real polynomials (b2, b1, b0) of degree two or less whose roots are the given ones."""
    real = sorted((root.real for root in roots if abs(root.imag) <= 1e-9 * max(abs(root), 1e-30)), key=abs)
    pairs = [root for root in roots if root.imag > 1e-9 * abs(root)]
    factors = [(1.0, -2 * root.real, abs(root) ** 2) for root in pairs]
    for number in range(0, len(real) - 1, 2):
        first, second = real[number], real[number + 1]
        factors.append((1.0, -(first + second), first * second))
    if len(real) % 2:
        factors.append((0.0, 1.0, -real[-1]))
    return factors


def _natural_frequency(factor):
    b2, b1, b0 = factor
    if b2:
        return math.sqrt(abs(b0 / b2))
    return abs(b0 / b1) if b1 else math.inf


def fit_block(frequency, response, sections, band=(1e9, 20e9), max_error_db=0.2):
    """Fit gain and second-order sections to a complex response, weighted to the signal band."""
    if not 1 <= sections <= MAX_SECTIONS:
        raise FitError(f"{sections} sections, the model has 1 to {MAX_SECTIONS}")
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape:
        raise FitError("frequency and response differ in length")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise FitError("the response has a zero or a non-finite point")

    inside = (frequency >= band[0]) & (frequency <= band[1])
    signal = _band_points(frequency, *SIGNAL_BAND)
    if np.count_nonzero(inside) < 4 * sections + 2:
        raise FitError(f"{np.count_nonzero(inside)} points in the fitting band are too few")

    # relative error, so every point counts in dB
    weight = np.where(signal, 1.0, TAIL_WEIGHT)[inside] / np.abs(response[inside])
    s = 1j * frequency[inside] / FREQUENCY_UNIT
    poles, coefficients, constant = _vector_fit(s, response[inside], weight, 2 * sections)

    # pole pairs and zero factors, each in rising natural frequency
    real_poles = sorted(pole.real for pole in poles if pole.imag == 0)
    denominators = [(-2 * pole.real, abs(pole) ** 2) for pole in poles if pole.imag != 0]
    denominators += [(-(first + second), first * second) for first, second in zip(real_poles[::2], real_poles[1::2])]
    denominators.sort(key=lambda pair: pair[1])
    numerators = sorted(_quadratics(_numerator_roots(poles, coefficients, constant)), key=_natural_frequency)
    numerators += [(0.0, 0.0, 1.0)] * (sections - len(numerators))

    # each section of unit magnitude at the centre, the gain by least squares
    centre = 1j * CENTRE / FREQUENCY_UNIT
    block_sections = []
    for (b2, b1, b0), (a1, a0) in zip(numerators, denominators):
        size = abs((b2 * centre ** 2 + b1 * centre + b0) / (centre ** 2 + a1 * centre + a0))
        block_sections.append(tuple(float(value) for value in (b2 / size, b1 / size, b0 / size, a1, a0)))
    block = Block(1.0, block_sections)
    shape = block.response(frequency[inside]) * weight
    block.gain = float(np.real(np.vdot(shape, response[inside] * weight)) / np.vdot(shape, shape).real)

    error_db = np.abs(20 * np.log10(np.abs(block.response(frequency[signal]) / response[signal])))
    if error_db.max() > max_error_db:
        worst = frequency[signal][np.argmax(error_db)]
        raise FitError(f"{sections} sections miss the response by {error_db.max():.3f} dB at "
                       f"{worst / 1e9:g} GHz, more than {max_error_db:g} dB")
    return block


# tanh limiter

def describing_function(drive):
    """Fundamental amplitude of tanh(drive cos(theta)), for each drive."""
    theta = 2 * np.pi * np.arange(PERIOD_POINTS) / PERIOD_POINTS
    drive = np.asarray(drive, dtype=float)
    return 2 * np.mean(np.tanh(drive[..., None] * np.cos(theta)) * np.cos(theta), axis=-1)


def tanh_output(gain, saturation, amplitude):
    """Fundamental output amplitude of saturation tanh(gain x / saturation) driven at the given amplitude."""
    return saturation * describing_function(abs(gain) * np.asarray(amplitude, dtype=float) / saturation)


def fit_saturation(block_gain_at_f0, input_amplitudes, output_amplitudes, max_error_db=0.5):
    """Saturation level of a tanh block from its fundamental output in a single-tone sweep."""
    gain = abs(block_gain_at_f0)
    amplitude = np.asarray(input_amplitudes, dtype=float)
    output = np.asarray(output_amplitudes, dtype=float)
    if amplitude.size < 3 or amplitude.shape != output.shape:
        raise FitError(f"{amplitude.size} input and {output.size} output amplitudes, at least three pairs are needed")
    if not (np.all(np.isfinite(amplitude)) and np.all(np.isfinite(output)) and gain > 0):
        raise FitError("non-finite amplitude or zero gain")
    if np.any(np.diff(amplitude) <= 0) or amplitude[0] <= 0 or np.any(output <= 0):
        raise FitError("the input amplitudes must rise and every amplitude must be positive")

    def cost(saturation):
        return np.sum((20 * np.log10(tanh_output(gain, saturation, amplitude) / output)) ** 2)

    # tanh never gives more than 4/pi saturation at its fundamental
    grid = np.geomspace(math.pi / 4 * output.max(), 1e3 * gain * amplitude.max(), SATURATION_GRID)
    costs = [cost(saturation) for saturation in grid]
    best = int(np.argmin(costs))
    if best == grid.size - 1:
        raise FitError("the sweep does not reach compression, no saturation level")

    # golden section in log saturation between the neighbours of the best point
    low, high = math.log(grid[max(best - 1, 0)]), math.log(grid[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        first = high - ratio * (high - low)
        second = low + ratio * (high - low)
        if cost(math.exp(first)) < cost(math.exp(second)):
            high = second
        else:
            low = first
    saturation = math.exp((low + high) / 2)

    fitted = tanh_output(gain, saturation, amplitude)
    error_db = np.abs(20 * np.log10(fitted / output))
    if error_db.max() > max_error_db:
        raise FitError(f"tanh misses the sweep by {error_db.max():.2f} dB, more than {max_error_db:g} dB")
    compression_db = 20 * math.log10(gain * amplitude[-1] / fitted[-1])
    if compression_db < LEAST_COMPRESSION_DB:
        raise FitError(f"the sweep compresses by {compression_db:.2f} dB only, "
                       f"at least {LEAST_COMPRESSION_DB:g} dB is needed")
    return saturation


def tanh_p1db(gain, saturation):
    """Input amplitude (V) at which one tanh block's fundamental gain has fallen by 1 dB."""
    target = 10 ** (-1 / 20)
    low, high = 0.0, 10.0
    for _ in range(100):
        middle = (low + high) / 2
        if describing_function(middle) / middle > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2 * saturation / abs(gain)


def tanh_iip3(gain, saturation):
    """Input amplitude (V) per tone at one tanh block's third-order intercept, 2 saturation / gain.

    tanh(x) = x - x^3 / 3 + ..., and the intercept of a1 x + a3 x^3 lies at
    A^2 = 4/3 a1 / |a3|.
    """
    return 2 * saturation / abs(gain)


def matched_input_dbm(amplitude, resistance=SOURCE_RESISTANCE):
    """Available power of a source whose matched port sees this peak amplitude, half its EMF."""
    return float(dbm(amplitude, resistance))


# noise

def model_noise_figure_db(frequency, input_block, input_noise_density, stage2_noise_density):
    """Noise figure of the model from a 290 K source of 50 ohm with a noiseless source resistor.

    NF = 10 log10(1 + input_noise_density / (k T0 50)
                    + stage2_noise_density / (k T0 50 |H_input|^2)),

    the densities in V^2/Hz, because the source's noise reaches u_in halved,
    as k T0 50.
    """
    source = BOLTZMANN * REFERENCE_TEMPERATURE * SOURCE_RESISTANCE
    input_gain = np.abs(input_block.response(frequency)) ** 2
    return 10 * np.log10(1 + input_noise_density / source + stage2_noise_density / (source * input_gain))


def _noise_data(frequency, values, name):
    if frequency is None or values is None:
        raise FitError(f"no {name} data")
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.size == 0 or frequency.shape != values.shape:
        raise FitError(f"{name}: {frequency.size} frequencies and {values.size} values")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{name}: non-finite values")
    inside = _band_points(frequency, *SIGNAL_BAND)
    return frequency[inside], values[inside]


def fit_noise(nf_frequency, input_nf_db, density_frequency, stage2_density, input_block):
    """Return (input_noise_density, stage2_noise_density) in V^2/Hz.

    The first fits the input block's noise figure, the second the density
    referred to stage2's input, both as least squares in noise factor over
    the signal band, so the second is weighted by 1 / |H_input|^4.
    """
    source = BOLTZMANN * REFERENCE_TEMPERATURE * SOURCE_RESISTANCE
    frequency, nf_db = _noise_data(nf_frequency, input_nf_db, "input noise figure")
    input_density = float(np.mean(10 ** (nf_db / 10) - 1)) * source

    frequency, density = _noise_data(density_frequency, stage2_density, "stage2 noise density")
    weight = 1 / np.abs(input_block.response(frequency)) ** 4
    stage2_density = float(np.sum(weight * density) / np.sum(weight))

    if input_density < 0 or stage2_density < 0:
        raise FitError(f"negative noise density ({input_density:.3g}, {stage2_density:.3g} V^2/Hz)")
    return input_density, stage2_density


# model card

def model_card(blocks, input_noise_density, stage2_noise_density, name="biora_model_card"):
    """The .model text of biora_model with every parameter, from the input, stage2 and buffer blocks."""
    if isinstance(blocks, dict):
        blocks = [blocks[block_name] for block_name in BLOCK_NAMES]
    if len(blocks) != len(BLOCK_NAMES):
        raise FitError(f"{len(blocks)} blocks, the model has {len(BLOCK_NAMES)}")
    if input_noise_density < 0 or stage2_noise_density < 0:
        raise FitError("negative noise density")

    values = {
        "input_resistance": SOURCE_RESISTANCE,
        "output_resistance": SOURCE_RESISTANCE,
        "input_noise_density": input_noise_density,
        "stage2_noise_density": stage2_noise_density,
    }
    for block_name, block in zip(BLOCK_NAMES, blocks):
        if len(block.sections) > MAX_SECTIONS:
            raise FitError(f"{block_name} has {len(block.sections)} sections, the model has {MAX_SECTIONS}")
        values[f"{block_name}_gain"] = block.gain
        values[f"{block_name}_saturation"] = LINEAR_SATURATION if block.saturation is None else block.saturation
        sections = list(block.sections) + [UNITY_SECTION] * (MAX_SECTIONS - len(block.sections))
        for number, section in enumerate(sections, start=1):
            if section[3] <= 0 or section[4] <= 0:
                raise FitError(f"{block_name} section {number} is not stable (a1 {section[3]:g}, a0 {section[4]:g})")
            for coefficient, value in zip(COEFFICIENT_NAMES, section):
                values[f"{block_name}_s{number}_{coefficient}"] = value

    lines = [f".model {name} biora_model"]
    lines += [f"+ {parameter}={float(value):.12g}" for parameter, value in values.items()]
    return "\n".join(lines) + "\n"
