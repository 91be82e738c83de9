"""Waveform measurements for the tamedtank VCO benches."""
from measure.common import MeasureError
from measure.coverage import coverage_span, uncovered
from measure.divider import refer_through_divider
from measure.envelope import cycle_envelope, reached, settling_time_db
from measure.figures import largest_difference, read_figures
from measure.fom import figure_of_merit
from measure.noise import grouped, read_noise
from measure.oscillation import steady_oscillation, whole_cycle_mean
from measure.freq import crossings, zero_crossing_frequency
from measure.settle import settling_time_pct
from measure.waveform import load_wrdata
from measure.worst import worst

__all__ = [
    "MeasureError",
    "coverage_span",
    "crossings",
    "cycle_envelope",
    "figure_of_merit",
    "grouped",
    "largest_difference",
    "load_wrdata",
    "read_noise",
    "reached",
    "read_figures",
    "refer_through_divider",
    "settling_time_db",
    "settling_time_pct",
    "steady_oscillation",
    "uncovered",
    "whole_cycle_mean",
    "worst",
    "zero_crossing_frequency",
]
