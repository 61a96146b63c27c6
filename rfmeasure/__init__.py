"""RF figures from ngspice benches: S-parameters, stability, noise figure and intercept."""

from rfmeasure.files import MeasureError, read_wrdata, write_wrdata

__all__ = ["MeasureError", "read_wrdata", "write_wrdata"]
