"""Frequency, swing and supply current of the osc bench."""
import os
import sys

sys.path.insert(0, os.getcwd())
from measure import steady_oscillation, whole_cycle_mean

WINDOW = (40e-9, 60e-9)

run = os.environ.get("SIGNOFF_DIR", ".")
path = os.path.join(run, "osc.txt")
freq, swing = steady_oscillation(path, WINDOW)
idd = -whole_cycle_mean(path, WINDOW, "i(vdd)")

print(f"freq_ghz = {freq / 1e9:.5f}")
print(f"swing_mvpp = {1e3 * swing:.1f}")
print(f"idd_ma = {1e3 * idd:.4f}")
