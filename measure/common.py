"""Error type and input checks shared by the measurements."""
import math

import numpy as np


class MeasureError(ValueError):
    """A measurement could not be made from the given data."""


def as_signal(t, x, min_length=2):
    """Return t and x as float arrays of equal length, time non-decreasing."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape:
        raise MeasureError(f"time and signal shapes differ: {t.shape} and {x.shape}")
    if len(t) < min_length:
        raise MeasureError(f"too few samples: got {len(t)}, need {min_length}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasureError("time or signal holds NaN or inf")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not sorted")
    return t, x


def require_positive(**values):
    """Raise unless every named value is a finite number above zero."""
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be positive, got {value}")
