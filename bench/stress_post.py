"""Largest oxide and junction voltage of the tank-side devices."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import cycle_envelope, load_wrdata
from measure.stress import OXIDE_AND_JUNCTION, junction_peaks, largest_stress, peak_across, stress_group

CODES = ["00", "01", "10", "11"]
TUNES = ["0.2", "1.6"]
LIMIT = 1.95

CORE = "xdut.xvco.xcore."
FOLLOWP = "xdut.xvco.xfollowp."
FOLLOWN = "xdut.xvco.xfollown."
GROUND = "0"

# MOS devices as drain, gate, source, body
MOS = {
    "pair m1": ("xdut.tankp", "xdut.tankn", CORE + "tail", GROUND),
    "pair m2": ("xdut.tankn", "xdut.tankp", CORE + "tail", GROUND),
    "cascode m3": (CORE + "tail", "xdut.xvco.casc", CORE + "mid", GROUND),
    "tail m4": (CORE + "mid", "xdut.xvco.gate", GROUND, GROUND),
    "reference m5": (CORE + "refmid", "xdut.xvco.ref", GROUND, GROUND),
    "reference cascode m6": ("xdut.xvco.ref", "xdut.xvco.casc", CORE + "refmid", GROUND),
    "varactor m7": (GROUND, CORE + "varp", GROUND, GROUND),
    "varactor m8": (GROUND, CORE + "varn", GROUND, GROUND),
    "switch m9a": (CORE + "plate0p", CORE + "switch0", CORE + "plate0n", GROUND),
    "switch m10a": (CORE + "plate1p", CORE + "switch1", CORE + "plate1n", GROUND),
    "plate pull-up m11b": (CORE + "pbias0", "b0", "xdut.xvco.vbank", "vdd"),
    "plate pull-down m11c": (CORE + "pbias0", "b0", GROUND, GROUND),
    "plate pull-up m12b": (CORE + "pbias1", "b1", "xdut.xvco.vbank", "vdd"),
    "plate pull-down m12c": (CORE + "pbias1", "b1", GROUND, GROUND),
    "follower p m1": ("vdd", "xdut.tankp", FOLLOWP + "source", GROUND),
    "follower p m2": (FOLLOWP + "source", "xdut.xvco.vbf", GROUND, GROUND),
    "follower n m1": ("vdd", "xdut.tankn", FOLLOWN + "source", GROUND),
    "follower n m2": (FOLLOWN + "source", "xdut.xvco.vbf", GROUND, GROUND),
}

# MIM capacitors as their two plates
MIM = {
    "varactor coupling c1": ("xdut.tankp", CORE + "varp"),
    "varactor coupling c2": ("xdut.tankn", CORE + "varn"),
    "fixed c4 and c5": ("xdut.tankp", "xdut.tankn"),
    "bank c6a": ("xdut.tankp", CORE + "plate0p"),
    "bank c6b": ("xdut.tankn", CORE + "plate0n"),
    "bank c8a": ("xdut.tankp", CORE + "plate1p"),
    "bank c8b": ("xdut.tankn", CORE + "plate1n"),
    "follower p coupling": ("outp", FOLLOWP + "source"),
    "follower n coupling": ("outn", FOLLOWN + "source"),
}


def terminals():
    """Every stressed pair of nodes as (device, kind, node a, node b)."""
    pairs = []
    for device, (drain, gate, source, body) in MOS.items():
        pairs += [
            (device, "gate-source", gate, source),
            (device, "gate-drain", gate, drain),
            (device, "drain-source", drain, source),
            (device, "source-body", (drain, source), body),
            (device, "gate-body", gate, body),
            (device, "drain-body", (drain, source), body),
        ]
    pairs += [(device, "mim", a, b) for device, (a, b) in MIM.items()]
    return pairs


def voltage(wave, node):
    return np.zeros_like(wave["time"]) if node == GROUND else wave[node]


def peak(wave, kind, a, b):
    """Largest magnitude of v(a) - v(b); a is (drain, source) for the junction kinds."""
    vb = voltage(wave, b)
    if kind in ("source-body", "drain-body"):
        source_body, drain_body = junction_peaks(voltage(wave, a[0]), voltage(wave, a[1]), vb)
        return source_body if kind == "source-body" else drain_body
    return peak_across(voltage(wave, a), vb)


run = os.environ.get("SIGNOFF_DIR", ".")
pairs = terminals()
nodes = set()
for _, _, a, b in pairs:
    nodes.update(a if isinstance(a, tuple) else (a,))
    nodes.add(b)
nodes = sorted(nodes - {GROUND})

results = []
above = []
for code in CODES:
    for tune in TUNES:
        wave = load_wrdata(os.path.join(run, f"stress-{code}-{tune}.txt"), nodes, min_rows=1000)
        t = wave["time"]

        # amplitude drift between the two halves of the record shows an unsettled run
        diff = wave["xdut.tankp"] - wave["xdut.tankn"]
        middle = 0.5 * (t[0] + t[-1])
        _, early = cycle_envelope(t[t < middle], diff[t < middle])
        _, late = cycle_envelope(t[t >= middle], diff[t >= middle])
        if len(early) < 5 or len(late) < 5:
            sys.exit(f"stress: code {code} at vtune {tune} is not oscillating")
        drift = abs(late.mean() / early.mean() - 1)

        peaks = [peak(wave, kind, a, b) for _, kind, a, b in pairs]
        supply = float(np.max(wave["vdd"]))
        above.append(max(value for (_, kind, _, _), value in zip(pairs, peaks) if stress_group(kind) == "kit") - supply)
        label = f"{code}_{tune.replace('.', 'p')}"
        print(f"tank_{label}_vpp = {late.mean():.3f}")
        print(f"amplitude_drift_{label}_pct = {100 * drift:.2f}")
        print(f"stress_{label}_v = {max(value for (_, kind, _, _), value in zip(pairs, peaks) if stress_group(kind) in OXIDE_AND_JUNCTION):.3f}")
        for index, ((device, kind, _, _), value) in enumerate(zip(pairs, peaks)):
            results.append((value, kind, index, device, code, tune))


# stress_max_v is the largest oxide or junction voltage; the MIMs are judged alone
for name, groups in (("kit", ["kit"]), ("body", ["body"]), ("mim", ["mim"]), ("max", OXIDE_AND_JUNCTION)):
    value, kind, index, device, code, tune = largest_stress(results, groups)
    print(f"stress_{name}_v = {value:.3f}")
    print(f"stress_{name}_device_index = {index}")
    print(f"Largest {name}: {device}, {kind}, code {code}, vtune {tune} V")
print(f"stress_kit_above_vdd_v = {max(above):.3f}")

# every MOS terminal pair over the limit, worst point each
over = {}
for value, kind, _, device, code, tune in results:
    if stress_group(kind) in OXIDE_AND_JUNCTION and value > LIMIT and value > over.get((device, kind), (0,))[0]:
        over[(device, kind)] = (value, code, tune)
for (device, kind), (value, code, tune) in sorted(over.items(), key=lambda item: -item[1][0]):
    print(f"Over {LIMIT} V: {device}, {kind} ({stress_group(kind)}), {value:.3f} V at code {code}, vtune {tune} V")
