"""Frequency, swing and supply current of the osc bench."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import crossings, load_wrdata, steady_oscillation

WINDOW = (40e-9, 60e-9)

run = os.environ.get("SIGNOFF_DIR", ".")
path = os.path.join(run, "osc.txt")
freq, swing = steady_oscillation(path, WINDOW)

# whole cycles only, so the ripple of the supply current averages out
wave = load_wrdata(path, ["v(outp)", "v(outn)", "i(vdd)"], min_rows=1000)
t = wave["time"]
edges = crossings(t, wave["v(outp)"] - wave["v(outn)"])
start, stop = edges[edges >= WINDOW[0]][0], edges[edges <= WINDOW[1]][-1]
cycles = (t >= start) & (t <= stop)
idd = -np.trapezoid(wave["i(vdd)"][cycles], t[cycles]) / (stop - start)

print(f"freq_ghz = {freq / 1e9:.5f}")
print(f"swing_mvpp = {1e3 * swing:.1f}")
print(f"idd_ma = {1e3 * idd:.4f}")
