"""The assembled model on a synthetic tank of known L, C and R_p."""
import math

import numpy as np
import pytest

from model import ParameterError, Vco
from model.frequency import effective_inductance, resonance, varactor
from model.parameters import SCALARS, TANK_COLUMNS

L, RS, RP = 2e-9, 2.556, 300.0
VARACTOR = (0.0, 0.25e-12, 0.55, 0.18)
BASE = [1.75e-12, 1.93e-12, 2.11e-12, 2.29e-12]


def capacitance(code, tune):
    return BASE[code] + float(varactor(tune, *VARACTOR))


def tank_columns(gate_ratio=1e-6):
    rows = []
    for running in (0, 1):
        for code in range(4):
            for tune in np.round(np.arange(0.2, 1.61, 0.1), 2):
                for f in np.linspace(1.9e9, 3.1e9, 25):
                    w = 2 * math.pi * f
                    yl = 1 / complex(RS, w * L)
                    y = yl + 1 / RP + 1j * w * capacitance(code, tune) - (running * 12e-3)
                    rows.append([f, running, code, tune, y.real, y.imag, yl.real, yl.imag, gate_ratio, 0.8])
    return dict(zip(TANK_COLUMNS, np.array(rows).T))


def scalars(itail_ma=3.0):
    values = {name: 1e-12 for name in SCALARS}
    values.update(vdd_v=1.8, temp_c=27, itail_ma=itail_ma, tail_node_v=0.95, tail_settle_us=0.5,
                  tank_noise_off=7.4e-12, tank_noise_on=18e-12, tail_noise_offset=70e-12,
                  tail_noise_thermal=30e-12, varactor_noise=4.5e-9)
    return values


def expected(code, tune):
    c = capacitance(code, tune)
    f = resonance(L, c)
    for _ in range(3):
        f = resonance(effective_inductance(L, RS, f), c)
    return f


@pytest.mark.parametrize("code, tune", [(0, 0.2), (1, 0.9), (3, 1.6), (2, 0.55)])
def test_frequency_of_a_known_tank(code, tune):
    vco = Vco(scalars(), tank_columns())
    # the tanh fit and the resonance search lose well under 0.05 %
    assert vco.frequency(code, tune) == pytest.approx(expected(code, tune), rel=5e-4)


def test_pieces_of_the_capacitance():
    vco = Vco(scalars(), tank_columns())
    assert vco.bank_capacitance(3) == pytest.approx(BASE[3] - BASE[0], rel=1e-2)
    assert vco.varactor_capacitance(1, 1.6) == pytest.approx(0.25e-12, rel=1e-2)


def test_amplitude_from_the_sweep():
    vco = Vco(scalars(), tank_columns())
    # (2 / pi) 3 mA, and R_p is the tank's 300 ohm beside the inductor's own loss
    q = 2 * math.pi * 2.44e9 * L / RS
    r_parallel = 1 / (1 / RP + 1 / (RS * (1 + q ** 2)))
    assert vco.amplitude(1, 0.9) == pytest.approx(2 / math.pi * 3e-3 * r_parallel, rel=2e-2)


def test_carrier_points_reach_the_carrier():
    vco = Vco(scalars(), tank_columns())
    points = vco.carrier_points(2.44e9)
    assert points
    for code, tune in points:
        assert 0.2 <= tune <= 1.6
        assert vco.frequency(code, tune) == pytest.approx(2.44e9, rel=1e-5)


def test_no_code_reaches_fails():
    with pytest.raises(ParameterError):
        Vco(scalars(), tank_columns()).carrier_points(3.5e9)


def test_swing_lowers_the_foot_frequency():
    # at the foot of the curve the swing reaches up it, so more capacitance and a lower frequency
    quiet = Vco(scalars(), tank_columns(gate_ratio=1e-6)).frequency(1, 0.3)
    swinging = Vco(scalars(), tank_columns(gate_ratio=0.7)).frequency(1, 0.3)
    assert swinging < quiet


def test_quieter_running_tank_fails():
    values = scalars()
    values["tank_noise_on"] = values["tank_noise_off"] / 2
    with pytest.raises(ParameterError):
        Vco(values, tank_columns()).noise_factors()
