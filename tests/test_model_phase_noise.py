"""Tests of the phase-noise estimate against hand-worked values."""
import math

import pytest

from model.phase_noise import (dbc, fm_term, leeson, pair_gamma, pair_noise_factor, signal_power,
                               tail_noise_factor)

ROOM_C = 300 - 273.15


def test_leeson_at_a_known_q_power_and_f():
    # 2 k 290 K / 1 mW (1 + (2.44 GHz / (2 10 1 MHz))^2) = 1.1920e-13, -129.24 dBc/Hz
    ratio = leeson(1e6, 2.44e9, 10, 1e-3, 1.0, 290 - 273.15)
    assert dbc(ratio) == pytest.approx(-129.237, abs=0.01)
    assert dbc(leeson(1e6, 2.44e9, 10, 1e-3, 2.0, 290 - 273.15)) == pytest.approx(-129.237 + 3.0103, abs=0.01)
    # twice the Q is 6 dB better, twice the offset 6 dB better
    assert dbc(leeson(1e6, 2.44e9, 20, 1e-3, 1.0, 290 - 273.15)) == pytest.approx(-135.25, abs=0.02)
    assert dbc(leeson(2e6, 2.44e9, 10, 1e-3, 1.0, 290 - 273.15)) == pytest.approx(-135.25, abs=0.02)


def test_fm_term():
    # 100 MHz/V and 10 nV/rtHz at 1 MHz: (1 Hz)^2 / (2 (1 MHz)^2) = 5e-13, -123.01 dBc/Hz
    assert fm_term(100e6, 10e-9, 1e6) == pytest.approx(5e-13, rel=1e-9)
    assert dbc(fm_term(100e6, 10e-9, 1e6)) == pytest.approx(-123.01, abs=0.01)
    # the sign of K does not matter
    assert fm_term(-100e6, 10e-9, 1e6) == fm_term(100e6, 10e-9, 1e6)


def test_signal_power():
    # 0.6 V peak across 300 ohm is 0.6 mW
    assert signal_power(0.6, 300) == pytest.approx(0.6e-3)


def test_pair_gamma_and_factor():
    g = 10e-3
    density = math.sqrt(4 * 1.380649e-23 * 300 * 1.5 * g)
    assert pair_gamma(density, g, ROOM_C) == pytest.approx(1.5, rel=1e-6)
    # current-limited swing, (2 / pi) I R_p, gives F_pair = gamma
    amplitude = 2 / math.pi * 3e-3 * 300
    assert pair_noise_factor(1.5, 3e-3, 300, amplitude) == pytest.approx(1.5, rel=1e-9)
    assert pair_noise_factor(1.5, 3e-3, 300, amplitude / 2) == pytest.approx(3.0, rel=1e-9)


def test_tail_noise_factor():
    # (4 / 9) (30 pA)^2 / (4 k 300 K) 150 ohm = 3.6215
    assert tail_noise_factor(30e-12, 300, ROOM_C) == pytest.approx(3.6215, rel=1e-4)
