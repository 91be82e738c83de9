"""The tank at its pins: capacitance, loss, gate coupling and the running pair's conductance per code and vtune."""
import math
from dataclasses import dataclass

import numpy as np

from model.parameters import CODES, ParameterError


@dataclass
class TankPoint:
    frequency: float
    capacitance: float
    conductance: float
    running_conductance: float
    gate_ratio: float
    follower_gain: float


def _rows(columns, running, code, tune):
    chosen = (columns["running"] == running) & (columns["code"] == code) & (columns["vtune"] == tune)
    order = np.argsort(columns["frequency"][chosen])
    return {name: values[chosen][order] for name, values in columns.items()}


def resonance(frequency, susceptance):
    """Frequency where the susceptance crosses zero going up, by linear interpolation."""
    rising = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if len(rising) != 1:
        raise ParameterError(f"{len(rising)} resonances between {frequency[0]:.4g} and {frequency[-1]:.4g} Hz")
    i = rising[0]
    return frequency[i] - susceptance[i] * (frequency[i + 1] - frequency[i]) / (susceptance[i + 1] - susceptance[i])


def tank_points(columns):
    """{code: (vtune array, [TankPoint])}, each point read at the powered-down tank's own resonance."""
    tunes = np.unique(columns["vtune"])
    points = {}
    for code in CODES:
        row = []
        for tune in tunes:
            off = _rows(columns, 0, code, tune)
            on = _rows(columns, 1, code, tune)
            f = off["frequency"]
            f0 = resonance(f, off["ytank_im"])
            capacitance = (off["ytank_im"] - off["yinductor_im"]) / (2 * math.pi * f)
            row.append(TankPoint(
                frequency=f0,
                capacitance=float(np.interp(f0, f, capacitance)),
                conductance=float(np.interp(f0, f, off["ytank_re"])),
                running_conductance=float(np.interp(f0, f, on["ytank_re"])),
                gate_ratio=float(np.interp(f0, f, off["gate_ratio"])),
                follower_gain=float(np.interp(f0, f, on["follower_gain"])),
            ))
        for point in row:
            if point.capacitance <= 0 or point.conductance <= 0 or not 0 < point.gate_ratio <= 1:
                raise ParameterError(f"code {code:02b}: unphysical tank point {point}")
        points[code] = (tunes, row)
    return points


def inductor(columns, at=2.44e9):
    """Series inductance and resistance of the reference inductor, from its admittance nearest `at`."""
    f = columns["frequency"]
    i = int(np.argmin(np.abs(f - at)))
    impedance = 1 / complex(columns["yinductor_re"][i], columns["yinductor_im"][i])
    inductance = impedance.imag / (2 * math.pi * f[i])
    if not (inductance > 0 and impedance.real > 0):
        raise ParameterError(f"inductor reads {inductance} H and {impedance.real} ohm")
    return inductance, impedance.real
