"""VCO tables: frequency per band code and vtune, as written for the band search."""
from pathlib import Path

import numpy as np

from measure.common import MeasureError

CODES = (0, 1, 2, 3)
VTUNE_RANGE_MV = (200, 1600)


def read_vco_table(path):
    """Return {code: (vtune_mv, freq_khz)} as integer arrays, checked in full."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#") or "generat" not in lines[0]:
        raise MeasureError(f"{path}: the first line must be a comment naming the generator")

    rows = {code: [] for code in CODES}
    for number, line in enumerate(lines, start=1):
        if line.startswith("#"):
            continue
        fields = line.split(" ")
        if len(fields) != 3 or not all(field.isdigit() for field in fields):
            raise MeasureError(f"{path}:{number}: expected three integers, got {line!r}")
        code, vtune_mv, freq_khz = (int(field) for field in fields)
        if code not in rows:
            raise MeasureError(f"{path}:{number}: band code {code} is not one of {CODES}")
        rows[code].append((vtune_mv, freq_khz))

    table = {}
    for code, points in rows.items():
        if len(points) < 2:
            raise MeasureError(f"{path}: code {code} has {len(points)} points")
        points.sort()
        vtune = np.array([point[0] for point in points])
        freq = np.array([point[1] for point in points])
        table[code] = (vtune, freq)

    first_vtune = table[0][0]
    steps = np.diff(first_vtune)
    if (first_vtune[0], first_vtune[-1]) != VTUNE_RANGE_MV:
        raise MeasureError(f"{path}: vtune runs {first_vtune[0]} to {first_vtune[-1]} mV, not 200 to 1600")
    if np.any(steps <= 0) or np.any(steps != steps[0]):
        raise MeasureError(f"{path}: vtune points are not in equal steps")
    for code, (vtune, freq) in table.items():
        if not np.array_equal(vtune, first_vtune):
            raise MeasureError(f"{path}: code {code} has other vtune points than code 0")
        if np.any(freq <= 0):
            raise MeasureError(f"{path}: code {code} has a frequency of zero")
        if np.any(np.diff(freq) >= 0):
            raise MeasureError(f"{path}: frequency of code {code} does not fall as vtune rises")
    return table


def frequency_khz(table, code, vtune_mv):
    """Linear interpolation in vtune, inside the table's range only."""
    vtune, freq = table[code]
    if not vtune[0] <= vtune_mv <= vtune[-1]:
        raise MeasureError(f"vtune {vtune_mv} mV is outside the table")
    return float(np.interp(vtune_mv, vtune, freq))


def write_bench_table(table, path):
    """Plain form for the Icarus bench: the point count, then code, vtune and frequency a line."""
    points = len(table[0][0])
    lines = [str(points)]
    for code in CODES:
        vtune, freq = table[code]
        lines += [f"{code} {v} {f}" for v, f in zip(vtune, freq)]
    Path(path).write_text("\n".join(lines) + "\n")
