"""Small-signal resonance of each band code at vtune 0.9 V, from the model's tank sweep."""
import os
import sys

sys.path.insert(0, os.getcwd())
from model import read_tank
from model.tank import tank_points

points = tank_points(read_tank(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "model_tank.txt")))
for code, (tunes, row) in points.items():
    index = [round(tune, 3) for tune in tunes].index(0.9)
    print(f"tank_freq_{code:02b}_mhz = {row[index].frequency / 1e6:.3f}")
