"""The VCO at one corner, put together from its block benches' parameters."""
import math

import numpy as np
from scipy.optimize import brentq

from model import amplitude, frequency, phase_noise, wake
from model.parameters import CODES, ParameterError
from model.tank import inductor, tank_points

MAIN_CODE = 1
MAIN_TUNE = 0.9
OFFSET = 1e6
CARRIER = 2.44e9
TUNE_RANGE = (0.2, 1.6)


class Vco:
    def __init__(self, scalars, tank_columns):
        self.scalars = scalars
        self.vdd = scalars["vdd_v"]
        self.temp = scalars["temp_c"]
        self.i_tail = scalars["itail_ma"] * 1e-3
        self.inductance, self.series_resistance = inductor(tank_columns)
        self.points = tank_points(tank_columns)
        if self.i_tail <= 0:
            raise ParameterError(f"tail current {self.i_tail} A")

        # per code: the tanh fit of the powered-down capacitance, and vtune-indexed tank figures
        self.fits = {}
        self.table = {}
        for code in CODES:
            tunes, row = self.points[code]
            self.fits[code] = frequency.fit_varactor(tunes, [p.capacitance for p in row])
            self.table[code] = {
                "vtune": tunes,
                "r_parallel": np.array([1 / p.conductance for p in row]),
                "net_conductance": np.array([-p.running_conductance for p in row]),
                "gate_ratio": np.array([p.gate_ratio for p in row]),
                "follower_gain": np.array([p.follower_gain for p in row]),
                "capacitance": np.array([p.capacitance for p in row]),
            }

    def at(self, code, name, vtune):
        column = self.table[code]
        return float(np.interp(vtune, column["vtune"], column[name]))

    # capacitance pieces
    def fixed_capacitance(self):
        """C_fixed + C_par: what code 00 keeps with its varactor at the foot of the tanh."""
        return self.fits[0][0]

    def bank_capacitance(self, code):
        return self.fits[code][0] - self.fits[0][0]

    def varactor_capacitance(self, code, vtune, swing=0.0):
        base, span, middle, width = self.fits[code]
        if swing == 0:
            return float(frequency.varactor(vtune, 0.0, span, middle, width))
        return frequency.large_signal_capacitance((0.0, span, middle, width), vtune, swing)

    # amplitude
    def amplitude(self, code, vtune, i_tail=None):
        current = self.i_tail if i_tail is None else i_tail
        return amplitude.tank_amplitude(current, self.at(code, "r_parallel", vtune), self.vdd,
                                        self.scalars["tail_node_v"])

    def divider_swing_pp(self, code, vtune):
        return amplitude.divider_swing_pp(self.amplitude(code, vtune), self.at(code, "follower_gain", vtune))

    def capacitance(self, code, vtune, i_tail=None):
        """Differential tank capacitance under the running swing."""
        swing = self.at(code, "gate_ratio", vtune) * self.amplitude(code, vtune, i_tail) / 2
        return (self.fixed_capacitance() + self.bank_capacitance(code)
                + self.varactor_capacitance(code, vtune, swing))

    # frequency
    def frequency(self, code, vtune, i_tail=None):
        c = self.capacitance(code, vtune, i_tail)
        f = frequency.resonance(self.inductance, c)
        for _ in range(3):
            f = frequency.resonance(frequency.effective_inductance(self.inductance, self.series_resistance, f), c)
        return float(f)

    def kvco(self, code, vtune, step=0.01):
        return (self.frequency(code, vtune + step) - self.frequency(code, vtune - step)) / (2 * step)

    def tail_sensitivity(self, code, vtune):
        """df / dI_tail through the swing's hold on the varactor's average capacitance."""
        step = 0.05 * self.i_tail
        return (self.frequency(code, vtune, self.i_tail + step) - self.frequency(code, vtune, self.i_tail - step)) / (2 * step)

    def quality(self, code, vtune):
        """Q of the loaded tank, 2 pi f0 C R_p, pair off."""
        return (2 * math.pi * self.frequency(code, vtune) * self.capacitance(code, vtune)
                * self.at(code, "r_parallel", vtune))

    # wake-up
    def wake(self, code=MAIN_CODE, vtune=MAIN_TUNE):
        c = self.capacitance(code, vtune)
        tau = wake.growth_time_constant(c, self.at(code, "net_conductance", vtune))
        v_noise = wake.thermal_amplitude(c, self.temp)
        v_final = self.amplitude(code, vtune)
        t_tail = self.scalars["tail_settle_us"] * 1e-6
        return {"tail_s": t_tail, "tau_s": tau, "envelope_s": tau * math.log(v_final / v_noise),
                "wake_s": wake.wake_time(t_tail, tau, v_final, v_noise)}

    # phase noise, an estimate
    def noise_factors(self, code=MAIN_CODE, vtune=MAIN_TUNE):
        r_p = self.at(code, "r_parallel", vtune)
        v0 = self.amplitude(code, vtune)
        running, off = self.scalars["tank_noise_on"], self.scalars["tank_noise_off"]
        if running <= off:
            raise ParameterError(f"the running tank is no noisier than the powered-down one: {running} and {off} A/rtHz")
        pair_density = math.sqrt(running ** 2 - off ** 2)
        gamma = phase_noise.pair_gamma(pair_density, self.at(code, "net_conductance", vtune)
                                       + 1 / r_p, self.temp)
        return {
            "gamma": gamma,
            "pair": phase_noise.pair_noise_factor(gamma, self.i_tail, r_p, v0),
            "tail": phase_noise.tail_noise_factor(self.scalars["tail_noise_thermal"], r_p, self.temp),
        }

    def phase_noise_terms(self, offset=OFFSET, code=MAIN_CODE, vtune=MAIN_TUNE):
        """Each contributor's L(fm) as a ratio per hertz; their sum is the estimate."""
        f0 = self.frequency(code, vtune)
        q = self.quality(code, vtune)
        power = phase_noise.signal_power(self.amplitude(code, vtune), self.at(code, "r_parallel", vtune))
        factors = self.noise_factors(code, vtune)

        def leeson(factor):
            return phase_noise.leeson(offset, f0, q, power, factor, self.temp)

        return {
            "tank": leeson(1.0),
            "pair": leeson(factors["pair"]),
            "tail": leeson(factors["tail"])
            + phase_noise.fm_term(self.tail_sensitivity(code, vtune), self.scalars["tail_noise_offset"], offset),
            "varactor": phase_noise.fm_term(self.kvco(code, vtune), self.scalars["varactor_noise"], offset),
        }

    def carrier_points(self, carrier=CARRIER):
        """(code, vtune) of every band code that reaches the carrier with vtune in its range."""
        points = []
        low, high = TUNE_RANGE
        for code in CODES:
            error_low = self.frequency(code, low) - carrier
            error_high = self.frequency(code, high) - carrier
            if error_low * error_high <= 0:
                points.append((code, brentq(lambda tune: self.frequency(code, tune) - carrier, low, high, xtol=1e-4)))
        if not points:
            raise ParameterError(f"no band code reaches {carrier / 1e9} GHz")
        return points

    def phase_noise_at_carrier(self, offset=OFFSET, carrier=CARRIER):
        """The worst total over the codes that reach the carrier: (code, vtune, terms)."""
        results = [(code, tune, self.phase_noise_terms(offset, code, tune)) for code, tune in self.carrier_points(carrier)]
        return max(results, key=lambda result: sum(result[2].values()))

    def core_power(self):
        return self.vdd * self.i_tail
