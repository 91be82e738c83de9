"""df/dItail from the three tail-gate steps of bench tail_mod, and the FM term of the tail's noise at 1 MHz."""
import math
import os
import re
import sys

sys.path.insert(0, os.getcwd())
from measure import MeasureError, steady_oscillation, whole_cycle_mean  # noqa: E402
from model.phase_noise import fm_term  # noqa: E402

WINDOW = (50e-9, 100e-9)
STEPS = ["-0.006", "0", "0.006"]
OFFSET = 1e6

run = os.environ.get("SIGNOFF_DIR", ".")

points = []
for step in STEPS:
    path = os.path.join(run, f"tail_mod_{step}")
    freq, swing = steady_oscillation(path, WINDOW)
    itail = whole_cycle_mean(path, WINDOW, "i(vtap)")
    points.append((itail, freq, swing))

log = open(os.path.join(run, "run.log")).read()
found = re.findall(r"^tail_noise_offset = (\S+)$", log, flags=re.MULTILINE)
if len(found) != 1:
    raise MeasureError(f"{run}/run.log: expected one tail_noise_offset line, found {len(found)}")
density = float(found[0])

(i_lo, f_lo, _), (i_mid, f_mid, swing_mid), (i_hi, f_hi, _) = points
if not i_lo < i_mid < i_hi:
    raise MeasureError(f"tail currents {i_lo}, {i_mid}, {i_hi} A do not rise with the gate's steps")
slope = (f_hi - f_lo) / (i_hi - i_lo)
lower = (f_mid - f_lo) / (i_mid - i_lo)
upper = (f_hi - f_mid) / (i_hi - i_mid)

print(f"itail_ma = {i_mid * 1e3:.4f}")
print(f"itail_step_pct = {100 * (i_hi - i_lo) / 2 / i_mid:.2f}")
print(f"freq_ghz = {f_mid / 1e9:.5f}")
print(f"swing_mvpp = {swing_mid * 1e3:.1f}")
print(f"ktail_mhz_per_ma = {slope / 1e9:.3f}")
print(f"ktail_lower_mhz_per_ma = {lower / 1e9:.3f}")
print(f"ktail_upper_mhz_per_ma = {upper / 1e9:.3f}")
print(f"tail_noise_pa = {density * 1e12:.2f}")
print(f"pn_tail_fm_dbc = {10 * math.log10(fm_term(slope, density, OFFSET)):.1f}")
