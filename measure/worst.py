"""Worst case over corners or samples."""
import numpy as np

from measure.common import MeasureError


def worst(values, sense="min"):
    """Least value for sense "min", largest for sense "max"."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    if np.any(np.isnan(values)):
        raise MeasureError("values hold NaN")
    if sense == "min":
        return float(values.min())
    if sense == "max":
        return float(values.max())
    raise MeasureError(f"sense must be 'min' or 'max', got {sense!r}")
