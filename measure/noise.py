"""Noise densities by device from an ngspice `print all` of a one-point .noise."""
import re

import numpy as np

from measure.common import MeasureError


def read_noise(path):
    """(total output density, {device: density}), in units per root hertz."""
    values = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror}") from error
    for number, line in enumerate(lines, 1):
        name, equals, value = line.partition("=")
        if not equals:
            continue
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {value.strip()!r}") from None
    if "onoise_spectrum" not in values:
        raise MeasureError(f"{path}: no onoise_spectrum")
    total = values.pop("onoise_spectrum")

    # A generator inside a device is listed under the device's name plus a suffix
    names = [name for name in values if name.startswith("onoise")]
    prefixes = {name + mark for name in names for mark in "._"}
    devices = {name[len("onoise"):].lstrip("._"): values[name] for name in names
               if not any(name.startswith(prefix) for prefix in prefixes)}

    # the devices must add up to the total in power, or the naming has changed
    power = sum(value ** 2 for value in devices.values())
    # atol=0, since densities squared are far below numpy's default absolute tolerance
    if not np.isclose(power, total ** 2, rtol=1e-3, atol=0):
        raise MeasureError(f"{path}: devices add up to {np.sqrt(power):.4g}, total is {total:.4g}")
    return total, devices


def grouped(devices, groups):
    """Root-sum-square density of each (name, pattern) group; what no pattern takes is "other"."""
    power = {name: 0.0 for name, _ in groups}
    power["other"] = 0.0
    for device, value in devices.items():
        name = next((name for name, pattern in groups if re.search(pattern, device, re.I)), "other")
        power[name] += value ** 2
    return {name: float(np.sqrt(value)) for name, value in power.items()}
