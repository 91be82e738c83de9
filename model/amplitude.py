"""Tank amplitude: V_pk,diff = (2 / pi) I_tail R_p, limited by the tail's headroom."""
import math


def current_limited(i_tail, r_parallel):
    return 2 / math.pi * i_tail * r_parallel


def headroom_limit(vdd, tail_node):
    """The low side of the tank may fall to the pair's source node: vdd - V / 2 >= V_tail."""
    return 2 * (vdd - tail_node)


def tank_amplitude(i_tail, r_parallel, vdd, tail_node):
    return min(current_limited(i_tail, r_parallel), headroom_limit(vdd, tail_node))


def divider_swing_pp(amplitude, follower_gain):
    """Peak-to-peak differential swing at the divider input."""
    return 2 * amplitude * follower_gain
