"""Oscillation frequency from zero crossings."""
import numpy as np

from measure.common import MeasureError, as_signal


def crossings(t, v, edge="rise"):
    """Times where v crosses zero on the given edge, linearly interpolated."""
    t, v = as_signal(t, v)
    if edge == "rise":
        index = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    elif edge == "fall":
        index = np.flatnonzero((v[:-1] > 0) & (v[1:] <= 0))
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")

    fraction = v[index] / (v[index] - v[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def zero_crossing_frequency(t, v, t_start=None, t_stop=None):
    """Mean frequency in Hz over the whole cycles between rising crossings in the window."""
    t, v = as_signal(t, v)
    start = t[0] if t_start is None else t_start
    stop = t[-1] if t_stop is None else t_stop
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start} and {stop} s")

    times = crossings(t[inside], v[inside])
    if len(times) < 3:
        raise MeasureError(f"{len(times)} rising crossings in the window, need at least 3")
    return (len(times) - 1) / (times[-1] - times[0])
