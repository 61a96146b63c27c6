"""Least K and mu of the amplifier over the bond-wire cases of the stability bench."""

from dataclasses import dataclass

import numpy as np

from rfmeasure.band import band_mask
from rfmeasure.files import MeasureError, check_same_grid
from rfmeasure.sparam import STABILITY_BAND, mu_factor, read_network

# wires as the deck names them, in nH
SUPPLY_WIRES = {"0.5n": 0.5, "2n": 2.0}
GROUND_WIRES = {"0": 0.0, "0.5n": 0.5}
GROUND_PINS = ("vss", "vssi")


@dataclass(frozen=True)
class Case:
    supply: str
    pin: str
    wire: str

    @property
    def name(self):
        return f"supply{self.supply}_{self.pin}{self.wire}"

    def describe(self):
        return (f"supply wires {SUPPLY_WIRES[self.supply]:g} nH, "
                f"{self.pin.upper()} wire {GROUND_WIRES[self.wire]:g} nH")


CASES = tuple(Case(supply, pin, wire) for supply in SUPPLY_WIRES for pin in GROUND_PINS for wire in GROUND_WIRES)


@dataclass(frozen=True)
class Least:
    value: float
    case: Case
    frequency: float

    def describe(self, symbol):
        return f"least {symbol} {self.value:.4f} at {self.frequency / 1e9:.3f} GHz with {self.case.describe()}"


def least_of(case, frequency, values, symbol):
    inside = band_mask(frequency, *STABILITY_BAND)
    values = np.asarray(values)[inside]
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"case {case.name}: {symbol} is not finite at every frequency")
    index = int(np.argmin(values))
    return Least(float(values[index]), case, float(frequency[inside][index]))


def worst(directory, cases=CASES):
    """Least K and least mu over every case and frequency, the first case winning a tie."""
    if not cases:
        raise MeasureError("no cases to read")
    least = {}
    first = None
    for case in cases:
        prefix = f"stability_{case.name}"
        network = read_network(directory, prefix)
        if first is None:
            first = (prefix, network.f)
        else:
            check_same_grid(f"{first[0]}_port1.txt", first[1], f"{prefix}_port1.txt", network.f)

        for symbol, values in (("K", network.stability), ("mu", mu_factor(network))):
            found = least_of(case, network.f, values, symbol)
            if symbol not in least or found.value < least[symbol].value:
                least[symbol] = found
    return least["K"], least["mu"]
