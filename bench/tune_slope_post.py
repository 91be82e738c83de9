"""Largest frequency rise between neighbouring vtune points on codes 00 and 11."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import load_wrdata
from measure.slope import frequency_along, largest_rise

CODES = ["00", "11"]
POINTS = np.round(np.arange(0.2, 1.6 + 1e-9, 0.05), 3)
HALF_WIDTH = 0.025
SETTLE = 5e-9

run = os.environ.get("SIGNOFF_DIR", ".")
worst = None
for code in CODES:
    wave = load_wrdata(os.path.join(run, f"slope-{code}.txt"), ["v(outp)", "v(outn)", "v(vtune)"], min_rows=1000)
    t = wave["time"]
    late = t >= SETTLE
    diff = wave["v(outp)"] - wave["v(outn)"]
    freq = frequency_along(t[late], diff[late], wave["v(vtune)"][late], POINTS, HALF_WIDTH)
    rise, index = largest_rise(POINTS, freq)

    rise_mhz = 1e-6 * rise
    print(f"freq_{code}_low_ghz = {1e-9 * freq[0]:.5f}")
    print(f"freq_{code}_high_ghz = {1e-9 * freq[-1]:.5f}")
    print(f"step_{code}_largest_mhz = {rise_mhz:.3f}")
    print(f"Code {code}: largest step {rise_mhz:+.3f} MHz from vtune {POINTS[index]:.2f} to {POINTS[index + 1]:.2f} V")
    for point, value in zip(POINTS, freq):
        print(f"  code {code}  vtune {point:.2f} V  {1e-9 * value:.5f} GHz")
    if worst is None or rise_mhz > worst[0]:
        worst = (rise_mhz, code, POINTS[index], POINTS[index + 1])

# A curve that falls everywhere has no rise, so the figure stops at zero rather than
# going negative, which a row with a lone max would refuse
rise_mhz, code, low, high = worst
print(f"tune_rise_mhz = {max(rise_mhz, 0.0):.3f}")
print(f"Worst step: code {code}, vtune {low:.2f} to {high:.2f} V, {rise_mhz:+.3f} MHz")
