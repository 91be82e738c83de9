"""Reader for ngspice wrdata files."""
from pathlib import Path

import numpy as np

from measure.common import MeasureError


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _read_rows(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror}") from error
    rows = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")
    return rows


def _column_index(path, header, name):
    # Match names without case, because ngspice writes each name as typed on the wrdata line.
    lowered = [column.lower() for column in header]
    if name.lower() not in lowered:
        raise MeasureError(f"{path}: no column {name!r}; columns are {' '.join(header)}")
    return lowered.index(name.lower())


def load_wrdata(path, names, min_rows=2):
    """Read the named vectors from a wrdata file; the scale comes back as "time"."""
    rows = _read_rows(path)

    # header checks
    header = rows[0][1]
    if _is_number(header[0]):
        raise MeasureError(f"{path}: no header line; set wr_vecnames before wrdata")
    if header[0].lower() in (column.lower() for column in header[1:]):
        raise MeasureError(f"{path}: scale column repeats; set wr_singlescale before wrdata")
    indices = [_column_index(path, header, name) for name in names]

    # data rows
    values = []
    for number, fields in rows[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in {' '.join(fields)}") from None
    if len(values) < min_rows:
        raise MeasureError(f"{path}: {len(values)} data rows, need at least {min_rows}")

    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or inf in data")
    vectors = {"time": data[:, 0]}
    vectors.update((name, data[:, index]) for name, index in zip(names, indices))
    return vectors
