"""The band search's choice of code by reach, and the margin of that choice."""
import re
from pathlib import Path

import numpy as np

from measure.common import MeasureError

CODES = (0, 1, 2, 3)
RATIO_FRACTION = 14
FIRST_CODE = 1

_DEFINITION = re.compile(r"^localparam logic \[15:0\] RATIO_(LOW|HIGH)_(\d) = 16'd(\d+);$")


def read_reach_ratios(path):
    """(low, high) ratio lists of the four codes from the generated SystemVerilog include."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("//"):
            continue
        match = _DEFINITION.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a ratio definition: {line!r}")
        side, code, value = match.group(1).lower(), int(match.group(2)), int(match.group(3))
        if code not in CODES or (side, code) in values:
            raise MeasureError(f"{path}:{number}: code {code} of {side} is out of range or defined twice")
        values[side, code] = value / 2 ** RATIO_FRACTION
    missing = [f"{side} {code}" for side in ("low", "high") for code in CODES if (side, code) not in values]
    if missing:
        raise MeasureError(f"{path}: no ratio for " + ", ".join(missing))
    low = [values["low", code] for code in CODES]
    high = [values["high", code] for code in CODES]
    if any(not 0.5 < l < 1 < h < 1.5 for l, h in zip(low, high)):
        raise MeasureError(f"{path}: every low ratio must lie under 1 and every high ratio above it")
    return low, high


def pick_code(held, low, high, target):
    """The code that the band search picks for target, given each code's frequency at the held vtune.

    It scores a code by how far the target lies inside its reach and walks from code 01 towards the
    better neighbour while the score improves, as the logic does."""
    held = [float(value) for value in held]
    if len(held) != len(CODES) or not all(np.isfinite(held)) or min(held) <= 0:
        raise MeasureError(f"need four positive held frequencies, got {held}")

    def score(code):
        to_low = target - held[code] * low[code]
        to_high = held[code] * high[code] - target
        return min(to_low, to_high), to_high < to_low

    code = FIRST_CODE
    best_margin, limited_high = score(code)
    best_code = code
    toward_high = limited_high
    code = code - 1 if toward_high else code + 1
    while code in CODES:
        margin, limited_high = score(code)
        if margin <= best_margin:
            break
        best_code, best_margin = code, margin
        if limited_high != toward_high:
            break
        code = code - 1 if toward_high else code + 1
    return best_code


def pick_margin(points, low, high, channels):
    """Least distance from a channel to the nearer end of the reach of the code picked for it.

    points maps each code to (f at the held vtune, lowest f, highest f of its vtune range); returns
    (margin, channel, code) at the worst channel. A channel outside its code's reach gives a negative
    margin."""
    if sorted(points) != list(CODES):
        raise MeasureError(f"need points of codes {CODES}, got {sorted(points)}")
    channels = np.asarray(channels, dtype=float)
    if channels.size == 0 or not np.all(np.isfinite(channels)):
        raise MeasureError("no channels")
    for code in CODES:
        held, lowest, highest = points[code]
        if not 0 < lowest < held < highest:
            raise MeasureError(f"code {code}: the held frequency must lie inside its reach, got {points[code]}")
    held = [points[code][0] for code in CODES]
    worst = None
    for channel in channels:
        code = pick_code(held, low, high, channel)
        _, lowest, highest = points[code]
        margin = min(channel - lowest, highest - channel)
        if worst is None or margin < worst[0]:
            worst = (float(margin), float(channel), code)
    return worst


def read_tune_points(path):
    """{corner: {code: (f at 0.9 V, f at 1.6 V, f at 0.2 V)}} in kHz from a tune points file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#") or "generat" not in lines[0]:
        raise MeasureError(f"{path}: the first line must be a comment naming the generator")
    found = {}
    for number, line in enumerate(lines, start=1):
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 4 or not all(field.isdigit() for field in fields[1:]):
            raise MeasureError(f"{path}:{number}: expected corner, code, vtune_mv and freq_khz, got {line!r}")
        corner, code, vtune_mv, freq_khz = fields[0], *(int(field) for field in fields[1:])
        if code not in CODES or (corner, code, vtune_mv) in found:
            raise MeasureError(f"{path}:{number}: code {code} is out of range or given twice")
        found[corner, code, vtune_mv] = float(freq_khz)
    points = {}
    for corner in sorted({key[0] for key in found}):
        try:
            points[corner] = {code: tuple(found[corner, code, vtune] for vtune in (900, 1600, 200)) for code in CODES}
        except KeyError as missing:
            raise MeasureError(f"{path}: corner {corner} has no point {missing.args[0][1:]}") from None
    if not points:
        raise MeasureError(f"{path}: no points")
    return points
