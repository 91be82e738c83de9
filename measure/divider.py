"""Phase noise referred back through a frequency divider."""
import math

import numpy as np

from measure.common import MeasureError


def refer_through_divider(pn_dbc, n):
    """Phase noise at the divide-by-n output referred to the VCO: pn + 20 log10(n)."""
    if not (math.isfinite(n) and n >= 1):
        raise MeasureError(f"divide ratio must be at least 1, got {n}")
    pn = np.asarray(pn_dbc, dtype=float)
    if not np.all(np.isfinite(pn)):
        raise MeasureError("phase noise holds NaN or inf")
    return pn + 20 * math.log10(n)
