"""Wake-up: t = t_tail + tau ln(V_final / V_noise), tau = 2 C / (g_m / 2 - 1 / R_p)."""
import math

from model.parameters import ParameterError

BOLTZMANN = 1.380649e-23


def growth_time_constant(capacitance, net_conductance):
    """Envelope time constant of a tank of differential C with net negative conductance g_m / 2 - 1 / R_p."""
    if net_conductance <= 0:
        raise ParameterError(f"the pair does not overcome the tank loss: net {net_conductance} S")
    return 2 * capacitance / net_conductance


def thermal_amplitude(capacitance, temp_c):
    """sqrt(kT / C), the tank's own noise that the oscillation grows from."""
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance)


def wake_time(t_tail, tau, v_final, v_noise):
    return t_tail + tau * math.log(v_final / v_noise)
