#!/usr/bin/env python3
"""Print the band search's reach ratios (Q2.14) from the VCO tables of every corner."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.vco_table import CODES, frequency_khz, read_vco_table  # noqa: E402

CHANNELS_KHZ = np.arange(2380000, 2504001, 2000)
HOLD_MV = 900
FRACTION = 14


def in_range(freq_khz):
    return CHANNELS_KHZ[0] <= freq_khz <= CHANNELS_KHZ[-1]


def main(paths):
    tables = {Path(path).stem.removeprefix("vco_table_"): read_vco_table(path) for path in paths}

    # Least favourable ratio over the corners where that edge bounds a channel
    low, high = [], []
    for code in CODES:
        edges = {"low": [], "high": []}
        for table in tables.values():
            held = frequency_khz(table, code, HOLD_MV)
            for side, vtune_mv in (("low", 1600), ("high", 200)):
                edge = frequency_khz(table, code, vtune_mv)
                edges[side].append((edge / held, in_range(edge)))
        pick = {side: [ratio for ratio, bounding in pairs if bounding] or [ratio for ratio, _ in pairs]
                for side, pairs in edges.items()}
        low.append(max(pick["low"]))
        high.append(min(pick["high"]))

    # The most-margin choice between neighbours c and c + 1 switches where the target reaches
    # (N_c low_c + N_c+1 high_c+1) / 2. We move high_c+1 so that this point falls mid-way
    # between the channels that only one of the two codes reaches, over every corner.
    for code in CODES[:-1]:
        lowest, highest = [], []
        for table in tables.values():
            held_upper = frequency_khz(table, code, HOLD_MV)
            held_lower = frequency_khz(table, code + 1, HOLD_MV)
            upper_low = frequency_khz(table, code, 1600)
            lower_high = frequency_khz(table, code + 1, 200)
            lower_low = frequency_khz(table, code + 1, 1600)
            upper_high = frequency_khz(table, code, 200)
            only_lower = [f for f in CHANNELS_KHZ if lower_low <= f < upper_low]
            only_upper = [f for f in CHANNELS_KHZ if lower_high < f <= upper_high]
            scale = held_upper / held_lower
            if only_lower:
                lowest.append(2 * max(only_lower) / held_lower - scale * low[code])
            if only_upper:
                highest.append(2 * min(only_upper) / held_lower - scale * low[code])
        if lowest and highest:
            high[code + 1] = (max(lowest) + min(highest)) / 2
            print(f"# codes {code} and {code + 1}: high ratio of {code + 1} may lie in "
                  f"{max(lowest):.5f} to {min(highest):.5f}")

    for name, ratios in (("low", low), ("high", high)):
        fixed = [round(ratio * 2 ** FRACTION) for ratio in ratios]
        print(f"ratio_{name} = " + " ".join(str(value) for value in fixed)
              + "   (" + " ".join(f"{ratio:.5f}" for ratio in ratios) + ")")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: reach_ratios.py TABLE [TABLE ...]")
    main(sys.argv[1:])
