"""make model: the model bench at every corner and at the budget's points, the VCO tables, runs/model.md and its plot."""
import glob
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.getcwd())
from measure import MeasureError, read_figures
from model import Vco, read_parameters, read_tank
from measure.vco_table import read_vco_table

CONFIG = "signoff/tamedtank.toml"
SWEEPS = "sweeps/tamedtank.toml"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
SAMPLES = 5
OUT = "build/model"

# name: (corner, vdd, temp); None keeps the corner's own
RUNS = {corner: (corner, None, None) for corner in CORNERS}
RUNS.update({
    "process_ss_hot": ("ss_hot", 1.8, 27),
    "process_ss_cold": ("ss_cold", 1.8, 27),
    "process_ff_hot": ("ff_hot", 1.8, 27),
    "process_ff_cold": ("ff_cold", 1.8, 27),
    "supply_1v62": ("tt", 1.62, None),
    "supply_1v98": ("tt", 1.98, None),
    "temp_m40": ("tt", None, -40),
    "temp_85": ("tt", None, 85),
})
DRIFT_RUNS = ["temp_m40", "temp_85", "supply_1v62", "supply_1v98"]
FIGURES = ["model_freq_ghz", "transistor_freq_ghz", "freq_error_pct", "model_amplitude_v", "model_swing_mvpp",
           "transistor_swing_mvpp", "kvco_mhz_per_v", "pn_code", "pn_vtune_v", "pn_kvco_mhz_per_v", "ktail_mhz_per_ma", "tank_q", "tank_rp_ohm", "itail_ma",
           "pair_gamma", "noise_factor", "pn_tank_dbc", "pn_pair_dbc", "pn_tail_dbc", "pn_varactor_dbc",
           "pn_1mhz_dbc", "fom_dbc", "model_tail_settle_us", "model_envelope_ns", "model_wake_us"]


def command(name):
    corner, vdd, temp = RUNS[name]
    line = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", f"{OUT}/{name}"]
    if vdd is not None:
        line += ["--at", f"vdd={vdd}"]
    if temp is not None:
        line += ["--at", f"temp={temp}"]
    return line


def run(line):
    with open(os.devnull, "w") as quiet:
        subprocess.run(line, stdout=quiet, stderr=quiet)


def run_folder(name):
    folders = glob.glob(f"{OUT}/{name}/spec/model/*/")
    if len(folders) != 1:
        sys.exit(f"model_record: {OUT}/{name} holds {len(folders)} run folders of the model bench")
    return folders[0]


def figures(name):
    folder = run_folder(name)
    try:
        return read_figures(open(folder + "command.log").read(), FIGURES)
    except (OSError, MeasureError) as error:
        sys.exit(f"model_record: {name}: {error}")


def band_failures(name):
    """The band search's failures on this run's table, or "not measured" with the bench's last word."""
    log = open(run_folder(name) + "command.log").read()
    try:
        return f"{read_figures(log, ['band_failures'])['band_failures']:.0f}", ""
    except MeasureError:
        return "not measured", log.strip().splitlines()[-1].removeprefix("model: ").split(", so")[0]


def mismatch():
    values = []
    for post in sorted(glob.glob(f"{OUT}/mismatch/spec/model_tank/tt_sample_*/post.log")):
        values.append(read_figures(open(post).read(), ["tank_freq_01_mhz"])["tank_freq_01_mhz"])
    if len(values) != SAMPLES:
        sys.exit(f"model_record: {len(values)} mismatch samples, expected {SAMPLES}")
    return np.array(values)


# simulations, two at a time
lines = [command(name) for name in RUNS]
lines.append(["signoff", "sim", SWEEPS, "model_tank", "--corner", "tt", "--samples", str(SAMPLES), "-j", "1",
              "--out", f"{OUT}/mismatch"])
with ThreadPoolExecutor(max_workers=2) as pool:
    list(pool.map(run, lines))
results = {name: figures(name) for name in RUNS}

# the tables, each checked by its reader on the way
print("Model frequency (MHz) at vtune 0.2, 0.9 and 1.6 V")
for corner in CORNERS:
    source = os.path.join(run_folder(corner), f"vco_table_{corner}.txt")
    table = read_vco_table(source)
    shutil.copyfile(source, f"tests/cases/vco_table_{corner}.txt")
    for code, (tunes, freqs) in table.items():
        picked = [freqs[list(tunes).index(mv)] / 1e3 for mv in (200, 900, 1600)]
        print(f"  {corner:8s} code {code:02b}: " + "  ".join(f"{value:8.1f}" for value in picked))

# tt's tables at the error budget's temperature and supply points, for the band search's drift cases
for name in DRIFT_RUNS:
    source = os.path.join(run_folder(name), "vco_table_tt.txt")
    read_vco_table(source)
    shutil.copyfile(source, f"tests/cases/drift_table_{name}.txt")

# phase noise against offset at tt, by term
folder = run_folder("tt")
vco = Vco(read_parameters(folder + "parameters.txt"), read_tank(folder + "model_tank.txt"))
offsets = np.logspace(4, 8, 81)
code, tune, _ = vco.phase_noise_at_carrier()
terms = vco.phase_noise_terms(offsets, code, tune)
figure, axis = plt.subplots(figsize=(5, 3.5), dpi=100)
for term, values in terms.items():
    axis.semilogx(offsets, 10 * np.log10(values), label=term, linewidth=1)
axis.semilogx(offsets, 10 * np.log10(sum(terms.values())), color="black", label="total", linewidth=2)
axis.plot([1e6], [-108], marker="v", color="red", linestyle="none", label="limit at 1 MHz")
axis.set_xlabel("offset (Hz)")
axis.set_ylabel("L(fm) (dBc/Hz)")
axis.set_title(f"Phase noise at tt, 2.44 GHz on code {code:02b}, vtune {tune:.2f} V (model estimate)", fontsize=8)
axis.grid(True, which="both", linewidth=0.3)
axis.legend(fontsize=7)
figure.tight_layout()
figure.savefig("runs/model_pn.png")

# the record
base = results["tt"]
samples = mismatch()


def shift(name, key="model_freq_ghz"):
    return 1e3 * (results[name][key] - base[key])


text = ["Generated by scripts/model_record.py from `make model` on this revision: the model bench "
        "(`signoff sim signoff/tamedtank.toml model`) at each corner and at the error budget's points, "
        f"and {SAMPLES} mismatch samples of the tank sweep at tt (`signoff sim sweeps/tamedtank.toml model_tank "
        f"--samples {SAMPLES}`). The core and the tail filter are their capacitance extractions; bias and followers "
        "are schematics. Phase noise is the model's estimate, not a simulation.", "",
        "## Figures at each corner", "",
        "| Corner | Model (GHz) | Transistors (GHz) | Error (%) | Swing, model (mVpp) | Swing, transistors (mVpp) "
        "| Kvco (MHz/V) | Itail (mA) | Phase noise at 1 MHz (dBc/Hz) | FoM (dB) | Wake, model (us) | band_failures |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|"]
for corner in CORNERS:
    r = results[corner]
    text.append(f"| {corner} | {r['model_freq_ghz']:.4f} | {r['transistor_freq_ghz']:.4f} | {r['freq_error_pct']:.2f} "
                f"| {r['model_swing_mvpp']:.0f} | {r['transistor_swing_mvpp']:.0f} | {r['kvco_mhz_per_v']:.0f} "
                f"| {r['itail_ma']:.2f} | {r['pn_1mhz_dbc']:.1f} | {r['fom_dbc']:.1f} "
                f"| {r['model_wake_us']:.3f} | {band_failures(corner)[0]} |")
reasons = sorted({band_failures(corner)[1] for corner in CORNERS} - {""})
text += ["", "Frequency, swing and Kvco are at band 01, vtune 0.9 V, and phase noise at 2.44 GHz (below). The error is "
         "the model's frequency against the transistors' (osc bench) as a share of the latter."]
if reasons:
    text.append("band_failures was not measured, so the model bench fails at every corner: " + "; ".join(reasons) + ".")
text += ["",
         "## Frequency error budget", "",
         "Shifts of the frequency at band 01, vtune 0.9 V from tt at 1.8 V and 27 C "
         f"({base['model_freq_ghz']:.4f} GHz in the model, {base['transistor_freq_ghz']:.4f} GHz on transistors).", "",
         "| Source | Run | Model shift (MHz) | Transistor shift (MHz) | Model error (%) |", "|---|---|---|---|---|"]
for source, names in [("process", ["process_ss_hot", "process_ss_cold", "process_ff_hot", "process_ff_cold"]),
                      ("supply", ["supply_1v62", "supply_1v98"]), ("temperature", ["temp_m40", "temp_85"])]:
    for name in names:
        corner, vdd, temp = RUNS[name]
        label = f"{corner} process and passives" if source == "process" else (f"{vdd} V" if vdd else f"{temp} C")
        text.append(f"| {source} | {label} | {shift(name):+.1f} | {shift(name, 'transistor_freq_ghz'):+.1f} "
                    f"| {results[name]['freq_error_pct']:.2f} |")
text.append(f"| mismatch | {SAMPLES} samples of the tank sweep, small-signal resonance | sigma {np.std(samples, ddof=1):.2f}, "
            f"largest {np.max(np.abs(samples - samples.mean())):.2f} from their mean | | |")
text += ["", "Process runs hold 1.8 V and 27 C with the corner's own MIM and resistor models, so ss_hot and ff_cold "
         "carry the high capacitance and ss_cold and ff_hot the low.", "",
         "## Phase-noise budget", "",
         "Terms at 1 MHz from a 2.44 GHz carrier, in dBc/Hz, on the code that reaches 2.44 GHz with the worst total "
         "(vtune solved from the model).", "",
         "| Corner | Code | vtune (V) | Kvco (MHz/V) | Tank | Pair | Tail | Varactor | Total | Noise factor | Pair gamma | Ktail (MHz/mA) |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
for corner in CORNERS:
    r = results[corner]
    text.append(f"| {corner} | {int(r['pn_code']):02b} | {r['pn_vtune_v']:.2f} | {r['pn_kvco_mhz_per_v']:.0f} | {r['pn_tank_dbc']:.1f} | {r['pn_pair_dbc']:.1f} | {r['pn_tail_dbc']:.1f} "
                f"| {r['pn_varactor_dbc']:.1f} | {r['pn_1mhz_dbc']:.1f} | {r['noise_factor']:.2f} "
                f"| {r['pair_gamma']:.2f} | {r['ktail_mhz_per_ma']:.2f} |")
text += ["", "![Phase noise against offset at tt](model_pn.png)", "",
         "The plot is the tt run's model over offset. It has no flicker corner, because the model takes the slow "
         "noise of tail and varactors at 1 MHz only and scales it as 1/fm^2.", ""]
open("runs/model.md", "w").write("\n".join(text))
print("\n".join(text))

missing = [corner for corner in CORNERS if band_failures(corner)[0] == "not measured"]
if missing:
    sys.exit(f"model_record: band_failures not measured at {', '.join(missing)}; see runs/model.md")
