"""Tank frequency: f = 1 / (2 pi sqrt(L C)), C = C_fixed + C_bank(code) + C_var(vtune) + C_par."""
import math

import numpy as np
from scipy.optimize import curve_fit

from model.parameters import ParameterError

# phase points over one cycle for the large-signal average
PHASES = np.linspace(0, 2 * math.pi, 256, endpoint=False)


def resonance(inductance, capacitance):
    return 1 / (2 * math.pi * np.sqrt(inductance * capacitance))


def effective_inductance(inductance, series_resistance, frequency):
    """Parallel equivalent of a lossy inductor: L (1 + 1/Q_L^2), Q_L = 2 pi f L / R_s."""
    quality = 2 * math.pi * frequency * inductance / series_resistance
    return inductance * (1 + 1 / quality ** 2)


def varactor(vtune, base, span, middle, width):
    """C(vtune) = C_base + (dC / 2) (1 + tanh((vtune - V_mid) / V_width))."""
    return base + 0.5 * span * (1 + np.tanh((np.asarray(vtune) - middle) / width))


def fit_varactor(vtune, capacitance):
    """(C_base, dC, V_mid, V_width) of the tanh through one code's capacitance against vtune."""
    vtune = np.asarray(vtune, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if len(vtune) < 5 or len(vtune) != len(capacitance):
        raise ParameterError(f"too few points for the varactor fit: {len(vtune)}")
    start = [capacitance.min(), np.ptp(capacitance), float(np.mean(vtune)), 0.2]
    try:
        fit, _ = curve_fit(varactor, vtune, capacitance, p0=start, maxfev=20000)
    except RuntimeError as error:
        raise ParameterError(f"varactor fit failed: {error}") from None
    if fit[1] <= 0 or fit[3] <= 0:
        raise ParameterError(f"varactor fit has no rising step: {fit}")
    return tuple(float(value) for value in fit)


def large_signal_capacitance(fit, vtune, swing):
    """Fundamental-harmonic capacitance under a gate swing of `swing` volts peak:
    C_eff = (1 / pi) integral of C(vtune + a cos theta) sin^2 theta over a cycle."""
    wave = vtune + swing * np.cos(PHASES)
    return float(np.mean(varactor(wave, *fit) * 2 * np.sin(PHASES) ** 2))
