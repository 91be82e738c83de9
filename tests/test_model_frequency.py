"""Tests of the model's frequency equations."""
import math

import numpy as np
import pytest

from model import ParameterError
from model.frequency import effective_inductance, fit_varactor, large_signal_capacitance, resonance, varactor
from model.tank import resonance as zero_crossing


def test_resonance_from_l_and_c():
    assert resonance(1e-9, 1e-12) == pytest.approx(5.0329e9, rel=1e-4)
    assert resonance(2e-9, 2.13e-12) == pytest.approx(2.43846e9, rel=1e-5)
    # four times the capacitance halves the frequency
    assert resonance(2e-9, 8.52e-12) == pytest.approx(2.43846e9 / 2, rel=1e-5)


def test_effective_inductance_of_q12():
    # 2 nH with 2.556 ohm in series has Q 12 at 2.44 GHz, so L grows by 1/144
    assert effective_inductance(2e-9, 2.556, 2.44e9) == pytest.approx(2e-9 * (1 + 1 / 11.996 ** 2), rel=1e-5)
    assert effective_inductance(2e-9, 2.556, 2.44e9) > effective_inductance(2e-9, 1.278, 2.44e9)


def test_tanh_fit_recovers_a_known_curve():
    known = (1.9e-12, 0.25e-12, 0.55, 0.18)
    tunes = np.linspace(0.2, 1.6, 15)
    fit = fit_varactor(tunes, varactor(tunes, *known))
    assert fit == pytest.approx(known, rel=1e-4)


def test_tanh_fit_of_a_falling_curve_fails():
    tunes = np.linspace(0.2, 1.6, 15)
    with pytest.raises(ParameterError):
        fit_varactor(tunes, varactor(tunes, 2.1e-12, -0.25e-12, 0.55, 0.18))


def test_tanh_fit_needs_points():
    with pytest.raises(ParameterError):
        fit_varactor([0.2, 0.9, 1.6], [1.9e-12, 2.0e-12, 2.1e-12])


def test_large_signal_capacitance():
    fit = (1e-12, 0.4e-12, 0.6, 0.15)
    # no swing: the small-signal value
    assert large_signal_capacitance(fit, 0.3, 0.0) == pytest.approx(float(varactor(0.3, *fit)), rel=1e-9)
    # tanh is odd about its middle, so any swing there gives the mid value
    assert large_signal_capacitance(fit, 0.6, 0.3) == pytest.approx(1.2e-12, rel=1e-9)
    # at the foot the swing reaches up the curve, at the top it reaches down
    assert large_signal_capacitance(fit, 0.3, 0.2) > float(varactor(0.3, *fit))
    assert large_signal_capacitance(fit, 0.9, 0.2) < float(varactor(0.9, *fit))


def test_large_signal_capacitance_of_a_step():
    # A step at 0.6 V seen from 0.7 V with 0.2 V of swing is up for cos(theta) > -1/2;
    # the sin^2 weight over that arc is (4 pi / 3 + sqrt(3) / 2) / (2 pi) = 0.80450.
    step = (1e-12, 0.4e-12, 0.6, 1e-6)
    assert large_signal_capacitance(step, 0.7, 0.2) == pytest.approx(1e-12 + 0.80450 * 0.4e-12, rel=1e-3)


def test_zero_crossing_of_a_tank():
    frequency = np.linspace(2.1e9, 2.8e9, 15)
    omega = 2 * math.pi * frequency
    susceptance = omega * 2.13e-12 - 1 / (omega * 2e-9)
    assert zero_crossing(frequency, susceptance) == pytest.approx(2.43846e9, rel=2e-4)


def test_zero_crossing_missing_fails():
    frequency = np.linspace(2.6e9, 2.8e9, 5)
    omega = 2 * math.pi * frequency
    with pytest.raises(ParameterError):
        zero_crossing(frequency, omega * 2.13e-12 - 1 / (omega * 2e-9))
