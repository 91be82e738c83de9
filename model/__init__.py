"""Behavioural model of the tamedtank VCO: frequency, amplitude, wake-up and a phase-noise estimate."""
from model.parameters import ParameterError, read_parameters, read_tank
from model.vco import Vco

__all__ = ["ParameterError", "Vco", "read_parameters", "read_tank"]
