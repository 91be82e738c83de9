"""Tail current and varactor feed noise at 1 MHz, by contributor."""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import MeasureError

TAIL_GROUPS = [
    ("tail", r"xdut\.xcore\.xm4\."),
    ("cascode", r"xdut\.xcore\.xm3\."),
    ("reference", r"xdut\.xcore\.xm[56]\."),
    ("filter", r"xdut\.xfilter\."),
    ("bias", r"xdut\.xbias\."),
    ("pair", r"xdut\.xcore\.xm[12]\."),
]
FEED_GROUPS = [
    ("resistor", r"xdut\.xcore\.xr[12]\."),
    ("bias", r"xdut\.xbias\."),
    ("varactor", r"xdut\.xcore\.xm[78]\."),
    ("vtune", r"^rtune$"),
]


def read_noise(path):
    """Total output density and the density of each device, in units per root hertz."""
    values = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror}") from error
    for line in lines:
        name, equals, value = line.partition("=")
        if equals:
            values[name.strip()] = float(value)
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
    if not np.isclose(power, total ** 2, rtol=1e-3):
        raise MeasureError(f"{path}: devices add up to {np.sqrt(power):.4g}, total is {total:.4g}")
    return total, devices


def grouped(devices, groups):
    """Root-sum-square density of each group; what no pattern takes is "other"."""
    power = {name: 0.0 for name, _ in groups}
    power["other"] = 0.0
    for device, value in devices.items():
        name = next((name for name, pattern in groups if re.search(pattern, device, re.I)), "other")
        power[name] += value ** 2
    return {name: np.sqrt(value) for name, value in power.items()}


run = os.environ.get("SIGNOFF_DIR", ".")

total, devices = read_noise(os.path.join(run, "noise-itail.txt"))
print(f"tail_noise_pa = {1e12 * total:.2f}")
for name, value in grouped(devices, TAIL_GROUPS).items():
    print(f"tail_noise_{name}_pa = {1e12 * value:.2f}")
for device, value in sorted(devices.items(), key=lambda item: -item[1])[:5]:
    print(f"Tail noise from {device}: {1e12 * value:.2f} pA/rtHz")

total, _ = read_noise(os.path.join(run, "noise-casc.txt"))
print(f"casc_noise_nv = {1e9 * total:.2f}")

total, devices = read_noise(os.path.join(run, "noise-varactor.txt"))
print(f"varactor_noise_nv = {1e9 * total:.2f}")
for name, value in grouped(devices, FEED_GROUPS).items():
    print(f"varactor_noise_{name}_nv = {1e9 * value:.2f}")

total, _ = read_noise(os.path.join(run, "noise-varp.txt"))
print(f"varp_noise_nv = {1e9 * total:.2f}")

total, _ = read_noise(os.path.join(run, "noise-vsd.txt"))
print(f"vsd_noise_nv = {1e9 * total:.2f}")
