"""Tuning coverage of the band codes: the continuous span and the uncovered part of a range."""
import numpy as np

from measure.common import MeasureError, require_positive


def _merge(intervals):
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return merged


def _intervals(bands):
    try:
        edges = np.asarray(bands, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"bands must be (f_a, f_b) pairs of numbers: {error}") from None
    if edges.size == 0:
        raise MeasureError("no bands")
    if edges.ndim != 2 or edges.shape[1] != 2:
        raise MeasureError(f"bands must be (f_a, f_b) pairs, got shape {edges.shape}")
    if not (np.all(np.isfinite(edges)) and np.all(edges > 0)):
        raise MeasureError("band edges must be positive numbers")
    return list(zip(edges.min(axis=1).tolist(), edges.max(axis=1).tolist()))


def coverage_span(bands, centre=2.442):
    """(low, high) of the merged band interval holding centre, or (centre, centre) if none does."""
    intervals = _intervals(bands)
    require_positive(centre=centre)

    for low, high in _merge(intervals):
        if low <= centre <= high:
            return low, high
    return centre, centre


def uncovered(bands, low=2.380, high=2.504):
    """Total length of [low, high] that lies in no band, in the bands' unit."""
    intervals = _intervals(bands)
    require_positive(low=low, high=high)
    if high <= low:
        raise MeasureError(f"range must rise, got {low} to {high}")

    covered = 0.0
    for start, stop in _merge(intervals):
        covered += max(0.0, min(stop, high) - max(start, low))
    return (high - low) - covered
