"""Readers for the figures and the tank sweep that the model's block benches leave in a run folder."""
from pathlib import Path

import numpy as np

from measure.common import MeasureError
from measure.figures import LINE as FIGURE_LINE
from measure.figures import read_figures

SCALARS = [
    "vdd_v",
    "temp_c",
    "itail_ma",
    "tail_node_v",
    "tank_noise_off",
    "tank_noise_on",
    "tail_noise_offset",
    "tail_noise_thermal",
    "varactor_noise",
    "tail_settle_us",
]
TANK_COLUMNS = ["frequency", "running", "code", "vtune", "ytank_re", "ytank_im",
                "yinductor_re", "yinductor_im", "gate_ratio", "follower_gain"]
CODES = [0, 1, 2, 3]


class ParameterError(ValueError):
    """A model parameter is missing, garbled or out of its physical range."""


def read_parameters(path, names=SCALARS):
    """The named figures of a "name = number" file; each must appear once, as a finite number."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"{path}: cannot read: {error.strerror}") from error
    given = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise ParameterError(f"{path}:{number}: not a 'name = number' line: {line!r}")
        given.append(match.group(1))
    try:
        return read_figures(text, sorted(set(given) | set(names)))
    except MeasureError as error:
        raise ParameterError(f"{path}: {error}") from None


def read_tank(path):
    """Rows of the tank sweep as a dict of columns; every state, code and vtune must hold the same frequencies."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"{path}: cannot read: {error.strerror}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(TANK_COLUMNS):
            raise ParameterError(f"{path}:{number}: {len(fields)} fields, expected {len(TANK_COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ParameterError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
    if not rows:
        raise ParameterError(f"{path}: empty")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ParameterError(f"{path}: holds NaN or inf")
    columns = dict(zip(TANK_COLUMNS, data.T))

    # a whole grid: both states, four codes, the same vtune points and frequencies in each
    frequencies = None
    tunes = np.unique(columns["vtune"])
    for running in (0, 1):
        for code in CODES:
            chosen = (columns["running"] == running) & (columns["code"] == code)
            if not np.any(chosen):
                raise ParameterError(f"{path}: no rows for code {code:02b}, {'running' if running else 'powered down'}")
            if not np.array_equal(np.unique(columns["vtune"][chosen]), tunes):
                raise ParameterError(f"{path}: code {code:02b} lacks some vtune points")
            for tune in tunes:
                grid = columns["frequency"][chosen & (columns["vtune"] == tune)]
                if frequencies is None:
                    frequencies = grid
                if not np.array_equal(grid, frequencies):
                    raise ParameterError(f"{path}: frequency points differ at code {code:02b}, vtune {tune} V")
    if len(tunes) < 5 or len(frequencies) < 3:
        raise ParameterError(f"{path}: too few points: {len(tunes)} vtune, {len(frequencies)} frequencies")
    return columns
