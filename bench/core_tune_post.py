"""Part of 2.380 to 2.504 GHz that no band code of the core reaches."""
import os
import sys

sys.path.insert(0, os.getcwd())
from measure import coverage_span, steady_oscillation, uncovered

CODES = ["00", "01", "10", "11"]
TUNES = ["0.2", "1.6"]
WINDOW = (20e-9, 35e-9)
LOW, HIGH = 2.380, 2.504

run = os.environ.get("SIGNOFF_DIR", ".")
bands = []
for code in CODES:
    ends = []
    for tune in TUNES:
        freq, _ = steady_oscillation(os.path.join(run, f"core-{code}-{tune}.txt"), WINDOW)
        print(f"freq_{code}_{tune.replace('.', 'p')}_ghz = {freq / 1e9:.5f}")
        ends.append(freq / 1e9)
    bands.append(tuple(ends))

# A band reaches every frequency between its two ends, because frequency is continuous in vtune
low, high = coverage_span(bands)
print(f"cover_low_ghz = {low:.5f}")
print(f"cover_high_ghz = {high:.5f}")
print(f"uncovered_mhz = {1e3 * uncovered(bands, LOW, HIGH):.2f}")
