"""Oscillator figure of merit."""
import math

from measure.common import MeasureError, require_positive


def figure_of_merit(pn_dbc, f0_hz, offset_hz, power_w):
    """FoM in dB: pn - 20 log10(f0/offset) + 10 log10(power/1 mW)."""
    require_positive(f0_hz=f0_hz, offset_hz=offset_hz, power_w=power_w)
    if not math.isfinite(pn_dbc):
        raise MeasureError(f"phase noise must be finite, got {pn_dbc}")
    return pn_dbc - 20 * math.log10(f0_hz / offset_hz) + 10 * math.log10(power_w / 1e-3)
