"""Frequency, swing and supply current of the osc bench."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import cycle_envelope, load_wrdata, zero_crossing_frequency

WINDOW = (40e-9, 60e-9)

run = os.environ.get("SIGNOFF_DIR", ".")
wave = load_wrdata(os.path.join(run, "osc.txt"), ["v(outp)", "v(outn)", "i(vdd)"], min_rows=1000)
t = wave["time"]
diff = wave["v(outp)"] - wave["v(outn)"]
inside = (t >= WINDOW[0]) & (t <= WINDOW[1])

freq = zero_crossing_frequency(t, diff, *WINDOW)
t_cycle, swing = cycle_envelope(t[inside], diff[inside])
if len(swing) < 10:
    sys.exit("osc: fewer than 10 cycles in the window")

# whole cycles only, so the ripple of the supply current averages out
start, stop = t_cycle[0], t_cycle[-1]
cycles = (t >= start) & (t <= stop)
idd = -np.trapezoid(wave["i(vdd)"][cycles], t[cycles]) / (stop - start)

print(f"freq_ghz = {freq / 1e9:.5f}")
print(f"swing_mvpp = {1e3 * swing.mean():.1f}")
print(f"idd_ma = {1e3 * idd:.4f}")
