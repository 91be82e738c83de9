"""Peak voltage across a pair of device terminals over a transient."""
import numpy as np

from measure.common import MeasureError


def peak_across(a, b):
    """Largest magnitude of a - b over the record."""
    a, b = np.asarray(a, dtype=float), np.asarray(b, dtype=float)
    if a.shape != b.shape or a.size == 0:
        raise MeasureError("peak_across needs two records of one length")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise MeasureError("peak_across: record is not finite")
    return float(np.max(np.abs(a - b)))


def junction_peaks(first, second, body):
    """(source-body, drain-body) peaks of a MOS whose two diffusions swap roles.

    At each instant the diffusion nearer the body potential counts as the source, as the
    kit's VBS does for either polarity, and the other as the drain.
    """
    first, second, body = (np.asarray(x, dtype=float) for x in (first, second, body))
    if not (first.shape == second.shape == body.shape) or first.size == 0:
        raise MeasureError("junction_peaks needs three records of one length")
    junctions = np.abs([first - body, second - body])
    return float(np.max(junctions.min(axis=0))), float(np.max(junctions.max(axis=0)))


# The kit's SPICE validity ranges bound Vgs, Vgd, Vds and Vbs; the body terms and MIMs lie outside them.
GROUPS = {
    "gate-source": "kit",
    "gate-drain": "kit",
    "drain-source": "kit",
    "source-body": "kit",
    "gate-body": "body",
    "drain-body": "body",
    "mim": "mim",
}

# oxide and junction terms of the MOS devices, without the MIMs, which have their own limit
OXIDE_AND_JUNCTION = ("kit", "body")


def stress_group(kind):
    """Group of a terminal pair's kind: kit, body or mim."""
    if kind not in GROUPS:
        raise MeasureError(f"unknown stress term {kind!r}")
    return GROUPS[kind]


def largest_stress(results, groups):
    """The result of largest voltage among the groups; each result is (volts, kind, ...)."""
    chosen = [result for result in results if stress_group(result[1]) in groups]
    if not chosen:
        raise MeasureError(f"no stress result in groups {', '.join(groups)}")
    return max(chosen, key=lambda result: result[0])
