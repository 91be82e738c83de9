"""Supply pushing at band 01 from the frequency at three supplies."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import steady_oscillation, worst

TUNES = ["0.2", "0.9", "1.6"]
PUSHES = ["-0.02", "0", "0.02"]
WINDOW = (30e-9, 50e-9)

run = os.environ.get("SIGNOFF_DIR", ".")
slopes = []
for tune in TUNES:
    freqs = []
    for push in PUSHES:
        path = os.path.join(run, f"pushing-{tune}-{push}.txt")
        freqs.append(steady_oscillation(path, WINDOW, least_cycles=20)[0])

    # least-squares slope over the three supplies
    slope = np.polyfit([float(push) for push in PUSHES], freqs, 1)[0] / 1e6
    label = tune.replace(".", "p")
    print(f"freq_{label}_ghz = {freqs[1] / 1e9:.5f}")
    print(f"pushing_{label}_mhz_per_v = {slope:.2f}")
    slopes.append(abs(slope))

print(f"pushing_mhz_per_v = {worst(slopes, 'max'):.2f}")
