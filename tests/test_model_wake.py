"""Tests of the model's wake-up and amplitude equations."""
import math

import pytest

from model import ParameterError
from model.amplitude import divider_swing_pp, tank_amplitude
from model.wake import growth_time_constant, thermal_amplitude, wake_time


def test_growth_time_constant():
    # 2 x 2 pF over 5 mS of net negative conductance
    assert growth_time_constant(2e-12, 5e-3) == pytest.approx(0.8e-9)


def test_no_start_up_fails():
    with pytest.raises(ParameterError):
        growth_time_constant(2e-12, 0.0)
    with pytest.raises(ParameterError):
        growth_time_constant(2e-12, -1e-3)


def test_thermal_amplitude():
    # sqrt(k 300 K / 2 pF) = 45.5 uV
    assert thermal_amplitude(2e-12, 300 - 273.15) == pytest.approx(45.508e-6, rel=1e-4)


def test_envelope_growth_time():
    # 0.8 ns ln(0.6 V / 45 uV) = 7.598 ns after the tail's 0.5 us
    assert wake_time(0.5e-6, 0.8e-9, 0.6, 45e-6) == pytest.approx(0.5e-6 + 7.598e-9, rel=1e-4)
    assert wake_time(0.0, 0.8e-9, 0.6, 45e-6) == pytest.approx(7.598e-9, rel=1e-4)


def test_amplitude_takes_the_lesser_limit():
    # current-limited: (2 / pi) 3 mA 300 ohm = 0.573 V, under 2 (1.8 - 0.95) V
    assert tank_amplitude(3e-3, 300, 1.8, 0.95) == pytest.approx(0.57296, rel=1e-4)
    # headroom-limited: 2 (1.8 - 1.6) V = 0.4 V
    assert tank_amplitude(3e-3, 300, 1.8, 1.6) == pytest.approx(0.4)
    assert tank_amplitude(6e-3, 300, 1.8, 1.35) == pytest.approx(0.9)
    assert tank_amplitude(1e-3, 300, 1.8, 1.35) == pytest.approx(2 / math.pi * 0.3)


def test_divider_swing():
    assert divider_swing_pp(0.6, 0.8) == pytest.approx(0.96)
