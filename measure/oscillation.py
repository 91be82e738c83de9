"""Frequency and swing of a steady differential oscillation from a wrdata record."""
import numpy as np

from measure.common import MeasureError
from measure.envelope import cycle_envelope
from measure.freq import crossings, zero_crossing_frequency
from measure.waveform import load_wrdata


def steady_oscillation(path, window, positive="v(outp)", negative="v(outn)", least_cycles=10):
    """(frequency in Hz, mean peak-to-peak swing in V) of positive - negative inside window."""
    wave = load_wrdata(path, [positive, negative], min_rows=100)
    t = wave["time"]
    diff = wave[positive] - wave[negative]
    inside = (t >= window[0]) & (t <= window[1])

    _, swing = cycle_envelope(t[inside], diff[inside])
    if len(swing) < least_cycles:
        raise MeasureError(f"{path}: {len(swing)} whole cycles in the window, need {least_cycles}")
    return zero_crossing_frequency(t, diff, *window), swing.mean()


def whole_cycle_mean(path, window, name, positive="v(outp)", negative="v(outn)"):
    """Mean of vector name over the whole cycles of positive - negative inside window, so that its ripple averages out."""
    wave = load_wrdata(path, [positive, negative, name], min_rows=1000)
    t = wave["time"]
    edges = crossings(t, wave[positive] - wave[negative])
    inside = edges[(edges >= window[0]) & (edges <= window[1])]
    if len(inside) < 2:
        raise MeasureError(f"{path}: no whole cycle inside {window[0]:g} to {window[1]:g} s")
    start, stop = inside[0], inside[-1]
    cycles = (t >= start) & (t <= stop)
    return np.trapezoid(wave[name][cycles], t[cycles]) / (stop - start)
