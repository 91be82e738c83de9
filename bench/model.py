"""Behavioural model at one corner from its own block benches, against the transistors at band 01, vtune 0.9 V."""
import math
import os
import subprocess
import sys

sys.path.insert(0, os.getcwd())
import command_deck
from measure import MeasureError, figure_of_merit, load_wrdata, read_figures, settling_time_pct, steady_oscillation
from model import ParameterError, Vco, read_parameters, read_tank
from model.table import write_table
from model.vco import CARRIER, MAIN_CODE, MAIN_TUNE, OFFSET

RELEASE = 2e-6
OSC_WINDOW = (40e-9, 60e-9)
BAND_BENCH = "scripts/band_bench.py"
ROOT = os.getcwd()
RUN = os.environ["SIGNOFF_DIR"]
CORNER = os.environ["SIGNOFF_CORNER"]


def fail(message):
    sys.exit(f"model: {message}")


def simulate(deck, outputs=()):
    return command_deck.simulate("model", deck, RUN, outputs)


def printed(out, names):
    return command_deck.printed("model", out, names)


command_deck.prepare(RUN)

# block benches
simulate("model_tank.sp", ["model_tank.txt"])
noise = printed(simulate("model_noise.sp"), ["tank_noise_off", "tank_noise_on", "itail_ma", "tail_node_v",
                                            "tail_noise_offset", "tail_noise_thermal", "varactor_noise"])
bias = printed(simulate("wake_bias.sp", ["wake_bias.txt"]), ["itail_final_ma"])
try:
    wave = load_wrdata(os.path.join(RUN, "wake_bias.txt"), ["itail"], min_rows=100)
    tail_settle = settling_time_pct(wave["time"], 1e3 * wave["itail"], bias["itail_final_ma"], 0.02, t0=RELEASE)
except MeasureError as error:
    fail(error)

# the parameters go through one file, which the model reads back with its own checks
scalars = dict(noise, vdd_v=float(os.environ["SIGNOFF_VDD"]), temp_c=float(os.environ["SIGNOFF_TEMP"]),
               tail_settle_us=1e6 * tail_settle)
parameters = os.path.join(RUN, "parameters.txt")
with open(parameters, "w") as out:
    for name, value in scalars.items():
        out.write(f"{name} = {value:.10g}\n")
try:
    vco = Vco(read_parameters(parameters), read_tank(os.path.join(RUN, "model_tank.txt")))
except ParameterError as error:
    fail(error)

# transistors at the main point
simulate("osc.sp", ["osc.txt"])
try:
    transistor_freq, transistor_swing = steady_oscillation(os.path.join(RUN, "osc.txt"), OSC_WINDOW)
except MeasureError as error:
    fail(error)

# the model's figures
try:
    model_freq = vco.frequency(MAIN_CODE, MAIN_TUNE)
    pn_code, pn_tune, terms = vco.phase_noise_at_carrier()
    wake = vco.wake()
except ParameterError as error:
    fail(error)
pn = 10 * math.log10(sum(terms.values()))
factors = vco.noise_factors(pn_code, pn_tune)
figures = {
    "model_freq_ghz": model_freq / 1e9,
    "transistor_freq_ghz": transistor_freq / 1e9,
    "freq_error_pct": 100 * abs(model_freq / transistor_freq - 1),
    "model_amplitude_v": vco.amplitude(MAIN_CODE, MAIN_TUNE),
    "model_swing_mvpp": 1e3 * vco.divider_swing_pp(MAIN_CODE, MAIN_TUNE),
    "transistor_swing_mvpp": 1e3 * transistor_swing,
    "kvco_mhz_per_v": vco.kvco(MAIN_CODE, MAIN_TUNE) / 1e6,
    "pn_code": pn_code,
    "pn_vtune_v": pn_tune,
    "pn_kvco_mhz_per_v": vco.kvco(pn_code, pn_tune) / 1e6,
    "ktail_mhz_per_ma": vco.tail_sensitivity(pn_code, pn_tune) / 1e9,
    "tank_q": vco.quality(pn_code, pn_tune),
    "tank_rp_ohm": vco.at(pn_code, "r_parallel", pn_tune),
    "itail_ma": 1e3 * vco.i_tail,
    "pair_gamma": factors["gamma"],
    "noise_factor": 1 + factors["pair"] + factors["tail"],
    "pn_tank_dbc": 10 * math.log10(terms["tank"]),
    "pn_pair_dbc": 10 * math.log10(terms["pair"]),
    "pn_tail_dbc": 10 * math.log10(terms["tail"]),
    "pn_varactor_dbc": 10 * math.log10(terms["varactor"]),
    "pn_1mhz_dbc": pn,
    "fom_dbc": figure_of_merit(pn, CARRIER, OFFSET, vco.core_power()),
    "model_tail_settle_us": 1e6 * wake["tail_s"],
    "model_envelope_ns": 1e9 * wake["envelope_s"],
    "model_wake_us": 1e6 * wake["wake_s"],
}
for name, value in figures.items():
    print(f"{name} = {value:.6g}")

# this corner's fresh table, and the band search's own bench on it
table = os.path.join(RUN, f"vco_table_{CORNER}.txt")
try:
    write_table(vco, f"{CORNER} ({os.environ['SIGNOFF_VDD']} V, {os.environ['SIGNOFF_TEMP']} C)", table)
except MeasureError as error:
    fail(error)
if not os.path.exists(os.path.join(ROOT, BAND_BENCH)):
    fail(f"{BAND_BENCH} is missing, so band_failures cannot be measured on {table}")
search = subprocess.run([sys.executable, BAND_BENCH, table], cwd=ROOT, capture_output=True, text=True)
open(os.path.join(RUN, "band_bench.log"), "w").write(search.stdout + search.stderr)
if search.returncode != 0:
    fail(f"{BAND_BENCH} failed on {table}, see {os.path.join(RUN, 'band_bench.log')}")
try:
    band = read_figures(search.stdout, ["failures", "search_us", "select_us"])
except MeasureError as error:
    fail(f"{BAND_BENCH}: {error}")
print(f"band_failures = {band['failures']:.0f}")
print(f"band_search_us = {band['search_us']:.4g}")
print(f"band_select_us = {band['select_us']:.4g}")
