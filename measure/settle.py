"""Settling time of a waveform into a band around its final value."""
import numpy as np

from measure.common import MeasureError, as_signal, require_positive


def settling_time_pct(t, x, final, tol=0.02, t0=0.0):
    """Last time after t0 that x leaves tol*|final| around final, minus t0."""
    t, x = as_signal(t, x, min_length=1)
    require_positive(tol=tol)
    if final == 0 or not np.isfinite(final):
        raise MeasureError(f"final value must be finite and non-zero, got {final}")

    band = tol * abs(final)
    error = x - final
    outside = np.flatnonzero((np.abs(error) > band) & (t >= t0))
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError(f"not settled within {tol:.1%} of {final} by the end of the record")

    # band exit between samples
    edge = np.sign(error[last]) * band
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    return t[last] + fraction * (t[last + 1] - t[last]) - t0
