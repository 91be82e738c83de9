"""Phase-noise estimate: Leeson with the noise factor of pair and tail, plus FM terms of slow noise."""
import math

BOLTZMANN = 1.380649e-23


def kelvin(temp_c):
    return temp_c + 273.15


def leeson(offset, f0, quality, signal_power, noise_factor, temp_c):
    """L(fm) = 2 F k T / P_sig (1 + (f0 / (2 Q fm))^2), as a ratio per hertz."""
    return 2 * noise_factor * BOLTZMANN * kelvin(temp_c) / signal_power * (1 + (f0 / (2 * quality * offset)) ** 2)


def fm_term(sensitivity, density, offset):
    """(K v_n)^2 / (2 fm^2) of a slow noise density v_n on a control of sensitivity K (Hz per unit)."""
    return (sensitivity * density) ** 2 / (2 * offset ** 2)


def signal_power(amplitude, r_parallel):
    """Power of a differential peak amplitude in the tank's parallel resistance."""
    return amplitude ** 2 / (2 * r_parallel)


def pair_gamma(pair_density, negative_conductance, temp_c):
    """Excess noise of the pair at the balanced point: S_pair / (4 k T g_m / 2)."""
    return pair_density ** 2 / (4 * BOLTZMANN * kelvin(temp_c) * negative_conductance)


def pair_noise_factor(gamma, i_tail, r_parallel, amplitude):
    """gamma 4 I R / (pi V0) with R = R_p / 2 of each side; gamma itself when the swing is current-limited."""
    return gamma * 2 / math.pi * i_tail * r_parallel / amplitude


def tail_noise_factor(tail_density, r_parallel, temp_c):
    """(4 / 9) gamma g_m,tail R with R = R_p / 2 and 4 k T gamma g_m,tail the tail's thermal density."""
    return 4 / 9 * tail_density ** 2 / (4 * BOLTZMANN * kelvin(temp_c)) * r_parallel / 2


def dbc(ratio):
    return 10 * math.log10(ratio)
