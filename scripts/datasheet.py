"""Write doc/datasheet.md from the sign-off runs in build/signoff and the records in runs/."""
import datetime
import glob
import hashlib
import json
import os
import re
import subprocess
import sys
import tomllib

sys.path.insert(0, os.getcwd())
from measure.common import MeasureError  # noqa: E402
from measure.reach import pick_code, read_reach_ratios  # noqa: E402
from measure.vco_table import frequency_khz, read_vco_table  # noqa: E402

MAIN = "build/signoff/tamedtank"
CORE = "build/signoff/vco_core"
FILTER = "build/signoff/tail_filter"
OUT = "doc/datasheet.md"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
# benches that run at no corner of their own
LOGIC = ["band_search", "band_flow"]

# where each bench's figure comes from
SOURCE = {
    "tune": "extracted core", "osc": "extracted core", "startup": "extracted core", "sleep": "extracted core",
    "wake": "schematic bias, extracted filter and core", "bias_start": "schematic bias, extracted filter",
    "model": "model, parameters from the extracted core", "band_search": "RTL in Icarus", "band_flow": "OpenROAD flow",
    "core_tune": "extracted core alone", "settle": "extracted filter alone, ideal bias",
}
PLOTS = [
    ("Tuning curves of every band code at tt", "../runs/tune.png", "make tune"),
    ("Kvco against vtune at tt", "../runs/tune-kvco.png", "make tune"),
    ("Wake-up at tt, band 01, vtune 0.9 V", "../runs/wakefull.png", "make wakefull"),
    ("Phase noise against offset with its terms, tt (model estimate)", "../runs/model_pn.png", "make model"),
    ("Layout of the drawn core", "vco_core_layout.png", "make picture"),
    ("Layout of the drawn tail filter", "tail_filter_layout.png", "make picture"),
]


def fail(message):
    sys.exit(f"datasheet: {message}")


def read(path):
    if not os.path.isfile(path):
        fail(f"{path} is missing; run the make target that writes it")
    return open(path).read()


def report(folder):
    data = json.loads(read(os.path.join(folder, "report.json")))
    changed = [path for path, digest in data["inputs"].items()
               if not os.path.isfile(path) or hashlib.sha256(open(path, "rb").read()).hexdigest() != digest]
    if changed:
        fail(f"the sign-off run in {folder} is older than these files, so run it again: {', '.join(changed)}")
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(os.path.join(folder, "report.json")), datetime.timezone.utc)
    return data, stamp.strftime("%Y-%m-%d %H:%M UTC")


def result_table(folder):
    """Rows of signoff's own result table, keyed by the row's description."""
    rows = {}
    for line in read(os.path.join(folder, "spec", "table.md")).splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            fail(f"unread line in {folder}/spec/table.md: {line}")
        about, limit, worst, unit, where, least, greatest, status = cells
        rows[about] = {"limit": limit, "worst": worst, "unit": unit, "where": where, "status": status}
    return rows


def figures_in(pattern, name):
    """Every value of one printed figure in the logs of a bench's run folders."""
    values = {}
    for path in sorted(glob.glob(pattern)):
        found = re.findall(rf"^{name} = (\S+)$", open(path).read(), re.M)
        if found:
            values[path] = float(found[-1])
    return values


def section(text, heading):
    """The body of one '## heading' section of a record."""
    match = re.search(rf"^## {re.escape(heading)}\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not match:
        fail(f"no section '{heading}'")
    return match.group(1).strip()


def lock_points(corner):
    """(vtune in V, abs(Kvco) in MHz/V) where the loop settles on the picked code, for every channel."""
    path = f"tests/cases/vco_table_{corner}.txt"
    try:
        table = read_vco_table(path)
        low, high = read_reach_ratios("rtl/reach_ratios.svh")
    except MeasureError as error:
        fail(error)
    settled = []
    for channel in range(2380000, 2504001, 2000):
        held = [frequency_khz(table, code, 900) for code in range(4)]
        code = pick_code(held, low, high, channel)
        vtune, freq = table[code]
        segment = [index for index in range(len(freq) - 1) if freq[index] >= channel >= freq[index + 1]]
        if not segment:
            fail(f"{path}: code {code:02b} does not reach {channel} kHz")
        index = segment[0]
        slope = (freq[index] - freq[index + 1]) / (vtune[index + 1] - vtune[index])
        tune = vtune[index] + (freq[index] - channel) / slope
        settled.append((tune / 1e3, slope))
    return settled


def spec_lines(limits, rows):
    lines = ["| Row | Limit | Result | Worst corner | Status | Source |", "|---|---|---|---|---|---|"]
    for spec in limits:
        row = rows.get(spec["about"])
        if row is None:
            fail(f"row {spec['name']} is not in the sign-off table")
        status = row["status"].replace(" on the schematic", "").replace(" on the layout", "")
        result = f"{row['worst']} {row['unit']}".strip() if row["worst"] else "not measured"
        limit = f"{row['limit']} {row['unit']}".strip()
        bench = spec["figure"].split(".")[0]
        where = "no corner" if bench in LOGIC else row["where"]
        lines.append(f"| {spec['about']} | {limit} | {result} | {where} | {status} | {SOURCE.get(bench, 'transistors')} |")
    return lines


def current_lines():
    lines = ["| Corner | Running (mA) |", "|---|---|"]
    for corner in CORNERS:
        log = os.path.join(MAIN, "spec", "osc", corner, "post.log")
        text = read(log)
        figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
        if "idd_ma" not in figures:
            fail(f"no idd_ma in {log}")
        lines.append(f"| {corner} | {float(figures['idd_ma']):.2f} |")
    return lines


main, main_stamp = report(MAIN)
core, core_stamp = report(CORE)
filt, filt_stamp = report(FILTER)
commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
limits = tomllib.load(open("signoff/tamedtank.limits.toml", "rb"))["spec"]
core_limits = tomllib.load(open("signoff/vco_core.limits.toml", "rb"))["spec"]
rows = result_table(MAIN)
core_rows = result_table(CORE)
filter_limits = tomllib.load(open("signoff/tail_filter.toml", "rb"))["spec"]
filter_rows = result_table(FILTER)
model = read("runs/model.md")

text = []
text += ["# tamedtank datasheet", "",
         "tamedtank is a 2.4 GHz LC VCO with its own bias, in SKY130 on 1.8 V devices, for the synthesizer of a "
         "duty-cycled radio. It wakes from power-down to steady amplitude in under a microsecond at every corner, "
         "because a switch bypasses the tail filter's resistor for a timed window after each wake. An NMOS "
         "cross-coupled pair on a cascode tail mirror drives an external 2 nH differential inductor. Inversion-mode "
         "varactors tune it over about 6 % in each of four bands, picked by two band bits, and AC-coupled source "
         "followers drive the divider's NMOS input pair.", "",
         f"Every figure below comes from `signoff run signoff/tamedtank.toml` (signoff {main['version']}, verdict "
         f"{main['verdict']}, report written {main_stamp}), `signoff run signoff/vco_core.toml` (verdict "
         f"{core['verdict']}, {core_stamp}) and `signoff run signoff/tail_filter.toml` (verdict {filt['verdict']}, "
         f"{filt_stamp}). The files that each run records as its inputs match those of the tree at {commit}, "
         "on which this datasheet was written. Where a table or plot names a make target, its figures come from that "
         "target's record in `runs/` instead. "
         "Phase noise is an estimate of the model. The five corners are tt (1.8 V, 27 C), ss at 1.62 V and -40 or 85 C, "
         "and ff at 1.98 V and -40 or 85 C, each with its passives' corner.", ""]

text += ["## Pins", "",
         "| Pin | Direction | Description |", "|---|---|---|",
         "| vdd, vss | supply | 1.62 to 1.98 V; the inductor's centre tap is vdd |",
         "| pd | input | power-down, 1.8 V CMOS, high is off; any pulse gives a complete power-down and wake |",
         "| b1, b0 | input | band code; 00 is the highest band, 11 the lowest |",
         "| vtune | input | 0.2 to 1.6 V, high impedance; frequency falls as vtune rises |",
         "| outp, outn | output | AC-coupled follower outputs at about 1.27 V for the divider's input pair, set by a replica of its input device |",
         "| tankp, tankn | analog | the inductor's pins on the drawn core's top edge |", ""]

text += ["## Specification", "",
         "Worst value over the five corners, as the sign-off run gave it. A stretch row gates nothing.", ""]
text += spec_lines(limits, rows)
text += ["", "The drawn core alone, with the inductor, the followers as its load and ideal bias:", ""]
text += spec_lines(core_limits, core_rows)
text += ["", "The drawn tail filter alone, loaded by a copy of the core's reference diode and a tail device of W 500 um, "
         "L 1 um, with ideal bias sources (a row of the project's own):", ""]
text += spec_lines(filter_limits, filter_rows)
text += [""]

text += ["## Curves", ""]
for title, path, target in PLOTS:
    if not os.path.isfile(os.path.join("doc", path)):
        fail(f"plot {path} is missing; run {target}")
    text += [f"{title} (`{target}`):", "", f"![{title}]({path})", ""]

text += ["## Supply current", "", "Bench osc at band 01, vtune 0.9 V, in the sign-off run.", ""]
text += current_lines()
text += [""]

text += ["## Supply pushing", ""]
text += [line for line in read("runs/pushing.md").splitlines() if line.startswith("|")]
text += ["", "From `make pushing`, recorded in `runs/pushing.md`.", ""]

text += ["## Tank loss with wire resistance", "",
         "CI simulates the core's capacitance extraction, which has no wire resistance. One resistance extraction of "
         "the core at ff_cold, band code 11, vtune 0.9 V, where the tank's Rp is least, against the other two netlists:", ""]
text += [line for line in read("runs/pex-rc.md").splitlines() if line.startswith("|")]
text += ["", "From `make pex-rc`, recorded in `runs/pex-rc.md`.", ""]

budget = [line for line in section(model, "Frequency error budget").splitlines() if not line.startswith("![")]
noise = [line for line in section(model, "Phase-noise budget").splitlines() if not line.startswith("![")]
text += ["## Error budget", "", "### Frequency", ""] + budget + ["", "### Phase noise (model estimate)", ""] + noise
text += ["", "From `make model`, recorded in `runs/model.md`.", ""]

band = {name: figures_in(os.path.join(MAIN, "spec", "band_search", "*", "command.log"), name)
        for name in ("search_us", "search_mean_us", "select_us", "select_mean_us", "pd_search_us", "pd_search_mean_us",
                     "pd_select_us", "pd_select_mean_us", "calibration_us", "missing_edge_wrong", "missing_edge_cases")}
missing_figures = [name for name, values in band.items() if len(values) != 1]
if missing_figures:
    fail(f"the band_search run printed no single {', '.join(missing_figures)}")
band = {name: next(iter(values.values())) for name, values in band.items()}
wake_row = rows.get(next(spec["about"] for spec in limits if spec["name"] == "wake"))
project = {spec["name"]: rows.get(spec["about"]) for spec in tomllib.load(open("signoff/tamedtank.toml", "rb"))["spec"]}
for name in ("select_time_us", "search_time_us"):
    if project.get(name) is None:
        fail(f"row {name} is not in the sign-off table")

text += ["## Time to a valid band", "",
         "The radio raises start with pd still high and lets pd fall. After a calibration (a start with cal high, "
         f"{band['calibration_us']:.0f} us, once at power-on or on request) each wake selects the band from the stored "
         "edges. With nothing stored, the wake counts the codes instead. The times below come from the logic bench "
         "(bench band_search in the sign-off run) over every channel from 2.380 to 2.504 GHz on every corner's table, "
         f"with the VCO running {0.6:.1f} us after pd falls. The VCO itself reaches steady amplitude within "
         f"{wake_row['worst']} {wake_row['unit']} of pd falling (row wake, worst corner {wake_row['where']}), so after a "
         "warm wake the radio waits for the oscillator, not for the band.", "",
         "| Wake | From | Longest (us) | Mean (us) | Row |", "|---|---|---|---|---|",
         f"| warm, from stored edges | start | {band['select_us']:.3f} | {band['select_mean_us']:.3f} "
         f"| select_time_us, at most 1 us, {project['select_time_us']['status']} |",
         f"| warm, from stored edges | pd falling | {band['pd_select_us']:.3f} | {band['pd_select_mean_us']:.3f} | |",
         f"| search at wake | start | {band['search_us']:.3f} | {band['search_mean_us']:.3f} "
         f"| search_time_us, at most 12 us, {project['search_time_us']['status']} |",
         f"| search at wake | pd falling | {band['pd_search_us']:.3f} | {band['pd_search_mean_us']:.3f} | |", "",
         "A search at wake takes two 2 us windows, or three when it walks from code 01 to code 11. With 1 % of the "
         f"fdiv edges missing, {band['missing_edge_wrong']:.0f} of {band['missing_edge_cases']:.0f} starts in the bench "
         "end on a code that does not reach the channel, without err. The logic is described in `doc/band_search.md`.", ""]

text += ["## Band search", "",
         "For every channel from 2.380 to 2.504 GHz in 1 MHz steps, the code that the search's own reach ratios "
         "pick from the transistor frequencies at vtune 0.9 V keeps this much room to the nearer end of its reach "
         "(vtune 0.2 to 1.6 V), least over the channels (bench tune in the sign-off run, extracted core, row "
         "pick_margin, at least 12 MHz):", "",
         "| Corner | Pick margin (MHz) | Worst channel (GHz) | Code there |", "|---|---|---|---|"]
for corner in CORNERS:
    log = os.path.join(MAIN, "spec", "tune", corner, "post.log")
    picked = {name: figures_in(log, name) for name in ("pick_margin_mhz", "pick_channel_ghz", "pick_code")}
    if not all(picked.values()):
        fail(f"{log} lacks the pick margin's figures")
    margin, channel, code = (next(iter(picked[name].values())) for name in picked)
    text.append(f"| {corner} | {margin:.1f} | {channel:.3f} | {int(code):02b} |")
text += ["", "Once the loop closes on the chosen code, vtune settles where that code gives the channel, and the loop "
         "gain follows the Kvco there. Over every channel from 2.380 to 2.504 GHz in 2 MHz steps, on the model's "
         "table of each corner (`tests/cases`, written by `make model`) with the code that the search picks from it:", "",
         "| Corner | vtune at lock (V) | abs(Kvco) at lock (MHz/V) |", "|---|---|---|"]
for corner in CORNERS:
    settled = lock_points(corner)
    tunes = [tune for tune, _ in settled]
    slopes = [slope for _, slope in settled]
    text.append(f"| {corner} | {min(tunes):.2f} to {max(tunes):.2f} | {min(slopes):.0f} to {max(slopes):.0f} |")
text += ["", "Frequency falls as vtune rises, so Kvco itself is negative.", ""]

dip = read("runs/dip.md")
text += ["## Operating notes", "",
         "A supply dip below the range does not open the wake window again on its return. The ramp detector that "
         "holds the window open while the supply rises is coupled to vdd through a MIM capacitor, so a fall of the "
         "supply pulls its node below vss, and the return only lifts it back to about vss. A drop to 0 V that returns "
         "before that node has recovered does not open the window either. The tail then comes back through its "
         "filters instead of through the bypass, so the error left on it depends on the dip's depth, length and "
         "edges, and it decays with the filter's time constant of about 28 us. A dip from 1.8 V to 1.2 V for "
         "1 us at tt, band 01, vtune 0.9 V, with the VCO running:", ""]
text += [line for line in section(dip, "Settling after the dip").splitlines() if line.startswith("|")]
text += ["", "From `make dip`, recorded in `runs/dip.md`.", "",
         "Deeper, longer or slower dips can leave a larger error that takes much longer to settle. In runs of "
         "the same circuit, band and vtune that are not recorded in `runs/`, a dip to 0.9 V held for 5 us, "
         "with 10 us fall and return edges, did not bring the tail back within 2 % of its settled value within "
         "20 us of the return at tt and ss_cold, and a 1 us drop to 0 V with 0.1 us edges made the tail "
         "overshoot at ss_cold and settle more slowly than after a power-on ramp from a discharged supply.", ""]

missed = [spec["name"] for spec in limits + core_limits
          if not (rows.get(spec["about"]) or core_rows.get(spec["about"]))["status"].startswith("met")]
summary = f"Rows above not met: {', '.join(missed)}." if missed else "Every row above is met."
text += ["## Open items", "",
         f"{summary} The sign-off run also holds the project's own rows from the design review. Everything open "
         "stands in `signoff/pending` with its reason:", ""]
for line in read("signoff/pending").splitlines():
    key, _, reason = line.partition("  ")
    text += [f"- {key.split(':')[-1]}: {reason.strip()}"]
text += [""]

open(OUT, "w").write("\n".join(text))
print(f"wrote {OUT}")
