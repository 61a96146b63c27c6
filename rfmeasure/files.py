"""Reader and writer for the text files of ngspice ``wrdata``.

The benches write with the default ``wrdata`` layout, so neither
``wr_singlescale`` nor ``wr_vecnames`` may be set in a bench. Every vector
then has its own group of columns, led by a copy of the frequency: a complex
vector takes three columns (frequency, real, imaginary) and a real one takes
two (frequency, value). There is no header line.

The S-parameter bench drives port 1 first and port 2 second. Each port is a
source of EMF ``ac 1`` (``ac 0`` when idle) in series with a noiseless 50 ohm
resistor (``noisy=0``), and the port nodes are named ``port1`` and ``port2``.
Its control block ends with these lines::

    set num_threads=1
    ac lin 591 0.5G 30G
    wrdata sparam_port1.txt v(port1) v(port2)
    alter vport1 ac=0
    alter vport2 ac=1
    ac lin 591 0.5G 30G
    wrdata sparam_port2.txt v(port1) v(port2)

Here ``vport1`` and ``vport2`` are the port sources, with ``ac 1`` and
``ac 0`` on their instance lines.

The noise bench has a source ``vsrc`` of EMF ``ac 1`` in series with a
noiseless 50 ohm resistor and a noiseless 50 ohm load on node ``out``. The
spectra are taken from the plot ``noise1``, and its ``noise`` command must
therefore be the first one of the run (``setplot previous`` right after ``noise`` selects
the same plot and has no such limit)::

    set num_threads=1
    noise v(out) vsrc lin 151 3.1G 10.6G
    setplot noise1
    wrdata noise_onoise.txt onoise_spectrum
    ac lin 151 3.1G 10.6G
    wrdata noise_gain.txt v(out)

The two-tone bench drives port 1 from two sine sources in series, whose sum
is node ``source1``, through a noiseless 50 ohm resistor, and loads port 2
with 50 ohm. It runs twice, at a lower and a higher power, and writes the EMF
and the output on a uniform time grid that starts after the settling time and
spans whole periods of the tones and of their third-order products::

    tran 2p 13n 3n 2p
    linearize v(source1) v(port2)
    wrdata twotone_low.txt v(source1) v(port2)

and the same three lines again for ``twotone_high.txt``. Both ends of the span
are written, so the last sample repeats the first one period-wise.
"""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A data file or a figure that cannot be used."""


def _parse(path, text, columns):
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(
                f"{path}, line {number}: {len(fields)} columns where {columns} are expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}, line {number}: NaN or infinite value")
        rows.append(row)
    return np.array(rows)


def read_wrdata(path, vectors, complex_values=True, scale="frequency"):
    """Return (scale, [vector, ...]) from a wrdata file of ``vectors`` vectors."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    if not text.strip():
        raise MeasureError(f"{path}: file is empty")
    # ngspice ends every row with a newline, so a missing one means the file was cut
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line is incomplete, the file is truncated")

    width = 3 if complex_values else 2
    data = _parse(path, text, vectors * width)
    frequency = data[:, 0]

    for group in range(1, vectors):
        if not np.array_equal(data[:, group * width], frequency):
            raise MeasureError(f"{path}: {scale} columns of vector {group + 1} and vector 1 differ")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: the {scale} column does not increase")

    values = []
    for group in range(vectors):
        column = group * width + 1
        if complex_values:
            values.append(data[:, column] + 1j * data[:, column + 1])
        else:
            values.append(data[:, column])
    return frequency, values


def check_same_grid(first_path, first, second_path, second, tolerance=1e3):
    """Fail unless two files hold the same frequencies (within ``tolerance`` Hz)."""
    if len(first) != len(second) or np.any(np.abs(first - second) > tolerance):
        raise MeasureError(f"{first_path} and {second_path} do not share the same frequencies")


def write_wrdata(path, frequency, vectors):
    """Write vectors against frequency in the same layout as ngspice ``wrdata``."""
    frequency = np.asarray(frequency, dtype=float)
    groups = []
    for vector in vectors:
        vector = np.asarray(vector)
        if np.iscomplexobj(vector):
            groups.append((frequency, vector.real, vector.imag))
        else:
            groups.append((frequency, vector))
    columns = [column for group in groups for column in group]
    lines = ["".join(f"{value: .8e} " for value in row) for row in zip(*columns)]
    Path(path).write_text("".join(line + "\n" for line in lines))
