"""Wake-up: tail settling from wake_bias.sp plus envelope settling from envelope.sp."""
import os
import sys

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.join(os.getcwd(), "bench"))
import command_deck
from envelope_post import envelope_figures
from measure import largest_difference, load_wrdata, settling_time_pct

RELEASE = 2e-6
SAME_BIAS_MV = 0.2
RUN = os.environ["SIGNOFF_DIR"]


def simulate(deck):
    return command_deck.simulate("wake", deck, RUN)


def printed(out, names):
    return command_deck.printed("wake", out, names)


command_deck.prepare(RUN)

BIAS = ["ref_mv", "casc_mv", "vocm_mv"]
bias = printed(simulate("wake_bias.sp"), ["itail_final_ma", "window_us", "gate_step_uv", "gate_offset_mv"] + BIAS)
if bias["itail_final_ma"] < 1.0:
    sys.exit(f"wake: awake tail current not running: {bias['itail_final_ma']} mA")
wave = load_wrdata(os.path.join(RUN, "wake_bias.txt"), ["itail"], min_rows=100)
bias_settle = settling_time_pct(wave["time"], 1e3 * wave["itail"], bias["itail_final_ma"], 0.02, t0=RELEASE)

# One sample must draw the same mismatch in both decks, so their awake bias must agree.
# Each of these moves by millivolts between draws.
envelope = printed(simulate("envelope.sp"), BIAS + ["pdl_peak_mv"])
envelope_bias = {name: envelope[name] for name in BIAS}
name, gap = largest_difference(bias, envelope_bias, BIAS)
if gap > SAME_BIAS_MV:
    sys.exit(f"wake: the decks disagree on the awake {name}, {bias[name]} and {envelope_bias[name]}")
figures = envelope_figures(RUN)
if not figures["reached"]:
    sys.exit("wake: the envelope never settled")

envelope_us = figures["envelope_ns"] / 1e3
for name in ["window_us", "gate_step_uv", "gate_offset_mv"]:
    print(f"{name} = {bias[name]:.4g}")
print(f"pdl_peak_mv = {envelope['pdl_peak_mv']:.4g}")
print(f"bias_settle_us = {1e6 * bias_settle:.4f}")
print(f"envelope_us = {envelope_us:.4f}")
print(f"wake_us = {1e6 * bias_settle + envelope_us:.4f}")
