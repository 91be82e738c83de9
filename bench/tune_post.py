"""Tuning coverage and least swing over the band codes."""
import os
import sys

sys.path.insert(0, os.getcwd())
from measure import coverage_span, steady_oscillation, worst

CODES = ["00", "01", "10", "11"]
TUNES = ["0.2", "1.6"]
WINDOW = (20e-9, 35e-9)

run = os.environ.get("SIGNOFF_DIR", ".")
bands = []
swings = []
for code in CODES:
    ends = []
    for tune in TUNES:
        freq, swing = steady_oscillation(os.path.join(run, f"tune-{code}-{tune}.txt"), WINDOW)
        freq /= 1e9
        swing_mvpp = 1e3 * swing
        print(f"freq_{code}_{tune.replace('.', 'p')}_ghz = {freq:.5f}")
        print(f"swing_{code}_{tune.replace('.', 'p')}_mvpp = {swing_mvpp:.1f}")
        ends.append(freq)
        swings.append(swing_mvpp)
    bands.append(tuple(ends))

low, high = coverage_span(bands)
print(f"cover_low_ghz = {low:.5f}")
print(f"cover_high_ghz = {high:.5f}")
print(f"swing_min_mvpp = {worst(swings, 'min'):.1f}")
