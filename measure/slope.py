"""Frequency against vtune from a ramp, and the largest rise between neighbouring points."""
import numpy as np

from measure.common import MeasureError, as_signal, require_positive
from measure.freq import crossings


def frequency_along(t, v, control, points, half_width, least_cycles=5):
    """Mean frequency in Hz of the cycles whose control value lies within half_width of each point.

    Each cycle runs between two rising crossings of v, and its control value is the
    control record interpolated at the cycle's middle.
    """
    t, v = as_signal(t, v)
    t, control = as_signal(t, control)
    points = np.asarray(points, dtype=float)
    if points.ndim != 1 or points.size < 2 or not np.all(np.isfinite(points)):
        raise MeasureError("points must be two or more finite numbers")
    if np.any(np.diff(points) <= 0):
        raise MeasureError("points must rise")
    require_positive(half_width=half_width)

    edges = crossings(t, v)
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} rising crossings, need at least 2")
    middle = 0.5 * (edges[:-1] + edges[1:])
    frequency = 1 / np.diff(edges)
    level = np.interp(middle, t, control)

    means = []
    for point in points:
        inside = np.abs(level - point) <= half_width
        if np.count_nonzero(inside) < least_cycles:
            raise MeasureError(
                f"{np.count_nonzero(inside)} cycles within {half_width} of {point}, need {least_cycles}"
            )
        means.append(frequency[inside].mean())
    return np.array(means)


def largest_rise(points, frequencies):
    """(largest f[k+1] - f[k], k) over neighbouring points, with points in rising order.

    A curve that falls everywhere gives its smallest fall, as a negative number.
    """
    points = np.asarray(points, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if points.ndim != 1 or points.shape != frequencies.shape or points.size < 2:
        raise MeasureError("need two or more points, each with one frequency")
    if not (np.all(np.isfinite(points)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("points or frequencies hold NaN or inf")
    if np.any(np.diff(points) <= 0):
        raise MeasureError("points must rise")
    steps = np.diff(frequencies)
    index = int(np.argmax(steps))
    return float(steps[index]), index
