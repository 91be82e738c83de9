"""Tail current and varactor gate noise at 1 MHz, by contributor."""
import os
import sys

sys.path.insert(0, os.getcwd())
from measure.noise import grouped, read_noise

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
    ("varactor", r"xdut\.xcore\.xm[78]\."),
    ("vtune", r"^rtune$"),
]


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
