"""Figures printed by a simulation as "name = number" lines."""
import math
import re

from measure.common import MeasureError

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """Return the named figures from the printed text; each must appear exactly once, as a finite number."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in values:
            raise MeasureError(f"{name} printed twice")
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite: {word!r}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return values


def largest_difference(first, second, names):
    """Name and size of the largest absolute difference between two sets of figures."""
    if not names:
        raise MeasureError("no figures to compare")
    gaps = {name: abs(first[name] - second[name]) for name in names}
    name = max(gaps, key=gaps.get)
    return name, gaps[name]
