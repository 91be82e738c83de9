"""Cycle-by-cycle amplitude and amplitude settling of an oscillator."""
import numpy as np

from measure.common import MeasureError, as_signal, require_positive
from measure.freq import crossings

SETTLED_CYCLES = 5


def cycle_envelope(t, v):
    """Peak-to-peak amplitude of each cycle between rising crossings, timed at the cycle end.

    A signal with fewer than two rising crossings gives empty arrays.
    """
    t, v = as_signal(t, v)
    edges = crossings(t, v)
    starts = np.searchsorted(t, edges[:-1], side="left")
    stops = np.searchsorted(t, edges[1:], side="right")
    amplitude = np.array([np.ptp(v[start:stop]) for start, stop in zip(starts, stops)], dtype=float)
    return edges[1:], amplitude


def _final_cycles(t_cycle, amp, final_window):
    """Amplitudes of the cycles ending in the last final_window seconds."""
    t_cycle, amp = as_signal(t_cycle, amp, min_length=0)
    require_positive(final_window=final_window)
    if np.any(amp < 0):
        raise MeasureError("negative amplitude")
    if len(t_cycle) == 0:
        return t_cycle, amp, amp
    return t_cycle, amp, amp[t_cycle >= t_cycle[-1] - final_window]


def _error_db(amp, final):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(amp / final)


def settling_time_db(t_cycle, amp, tol_db=1.0, final_window=20e-9, t0=0.0):
    """End of the last cycle outside tol_db of the final amplitude, minus t0."""
    require_positive(tol_db=tol_db)
    t_cycle, amp, final_amp = _final_cycles(t_cycle, amp, final_window)
    if len(final_amp) < SETTLED_CYCLES:
        raise MeasureError(
            f"{len(final_amp)} cycles in the final {final_window} s, need {SETTLED_CYCLES}; "
            "record too short"
        )
    final = final_amp.mean()
    if final <= 0:
        raise MeasureError("final amplitude is zero")

    outside = np.abs(_error_db(amp, final)) > tol_db
    if outside[-1]:
        raise MeasureError(f"last cycle is outside {tol_db} dB of the final amplitude")
    if not outside.any():
        return t_cycle[0] - t0
    return t_cycle[np.flatnonzero(outside)[-1]] - t0


def reached(t_cycle, amp, least_pp, tol_db=1.0, final_window=20e-9):
    """1 if the final amplitude is steady and at least least_pp, else 0."""
    require_positive(least_pp=least_pp, tol_db=tol_db)
    _, _, final_amp = _final_cycles(t_cycle, amp, final_window)

    # Count too few final cycles as not reached rather than raising, since a dead sample has none.
    if len(final_amp) < SETTLED_CYCLES:
        return 0
    final = final_amp.mean()
    if final < least_pp:
        return 0
    return int(np.all(np.abs(_error_db(final_amp, final)) <= tol_db))
