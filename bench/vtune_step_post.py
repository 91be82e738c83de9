"""Frequency settling after the vtune step, cycle by cycle."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import crossings, load_wrdata, settling_time_pct

STEP = 40.1e-9
AVERAGE = 8
FINAL = 100e-9
TOLERANCE_HZ = 1e6

run = os.environ.get("SIGNOFF_DIR", ".")
wave = load_wrdata(os.path.join(run, "vtune_step.txt"), ["v(outp)", "v(outn)"], min_rows=1000)
t = wave["time"]
edges = crossings(t, wave["v(outp)"] - wave["v(outn)"])
if len(edges) < 200:
    sys.exit(f"vtune_step: {len(edges)} cycles in the record")

# frequency of each run of AVERAGE cycles, timed at its end
t_cycle = edges[AVERAGE:]
freq = AVERAGE / (edges[AVERAGE:] - edges[:-AVERAGE])

before = freq[(t_cycle > STEP - 15e-9) & (t_cycle < STEP)]
last = freq[t_cycle >= t_cycle[-1] - FINAL]
final = last.mean()

# A tail of microseconds drifts only a little within the final window, so even a small
# drift means the record is too short and the final value is wrong
drift = np.polyfit(t_cycle[t_cycle >= t_cycle[-1] - FINAL], last, 1)[0] * FINAL
if abs(drift) > 0.02 * TOLERANCE_HZ:
    sys.exit(f"vtune_step: frequency still drifts by {drift / 1e6:.2f} MHz over the last {FINAL * 1e9:.0f} ns")

settle = settling_time_pct(t_cycle, freq, final, tol=TOLERANCE_HZ / final, t0=STEP)
print(f"freq_before_ghz = {before.mean() / 1e9:.5f}")
print(f"freq_after_ghz = {final / 1e9:.5f}")
print(f"step_kvco_mhz_per_v = {(final - before.mean()) / 0.2 / 1e6:.1f}")
print(f"tune_settle_us = {settle * 1e6:.4f}")
