"""Tuning coverage, least swing, and the margin of the band search's pick on these frequencies."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import coverage_span, steady_oscillation, worst
from measure.reach import pick_margin, read_reach_ratios

CODES = ["00", "01", "10", "11"]
TUNES = ["0.2", "0.5", "0.9", "1.6"]
WINDOW = (20e-9, 35e-9)
CHANNELS_GHZ = np.arange(2380, 2505) / 1000
RATIOS = "rtl/reach_ratios.svh"

run = os.environ.get("SIGNOFF_DIR", ".")
freqs = {}
swings = []
for code in CODES:
    for tune in TUNES:
        freq, swing = steady_oscillation(os.path.join(run, f"tune-{code}-{tune}.txt"), WINDOW)
        freqs[code, tune] = freq / 1e9
        swing_mvpp = 1e3 * swing
        print(f"freq_{code}_{tune.replace('.', 'p')}_ghz = {freq / 1e9:.5f}")
        print(f"swing_{code}_{tune.replace('.', 'p')}_mvpp = {swing_mvpp:.1f}")
        swings.append(swing_mvpp)

low, high = coverage_span([(freqs[code, "0.2"], freqs[code, "1.6"]) for code in CODES])
print(f"cover_low_ghz = {low:.5f}")
print(f"cover_high_ghz = {high:.5f}")
print(f"swing_min_mvpp = {worst(swings, 'min'):.1f}")

# the code that the band search's own ratios pick at vtune 0.9 V, against its reach over 0.2 to 1.6 V
ratio_low, ratio_high = read_reach_ratios(RATIOS)
points = {number: (freqs[code, "0.9"], freqs[code, "1.6"], freqs[code, "0.2"]) for number, code in enumerate(CODES)}
margin, channel, picked = pick_margin(points, ratio_low, ratio_high, CHANNELS_GHZ)
print(f"pick_margin_mhz = {1e3 * margin:.1f}")
print(f"pick_channel_ghz = {channel:.3f}")
print(f"pick_code = {picked}")
