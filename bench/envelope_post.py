"""Envelope settling of the oscillation grown from the noise kick."""
import os
import sys

sys.path.insert(0, os.getcwd())
from measure import cycle_envelope, load_wrdata, reached, settling_time_db

# least divider-input swing that counts as running, the specification's floor
LEAST_SWING = 0.4


def envelope_figures(run):
    names = ["v(outp)", "v(outn)", "v(xdut.tankp)", "v(xdut.tankn)"]
    wave = load_wrdata(os.path.join(run, "envelope.txt"), names, min_rows=1000)
    t = wave["time"]
    t_cycle, swing = cycle_envelope(t, wave["v(outp)"] - wave["v(outn)"])
    t_tank, tank = cycle_envelope(t, wave["v(xdut.tankp)"] - wave["v(xdut.tankn)"])
    final_tank = tank[t_tank >= t_tank[-1] - 20e-9].mean() if len(tank) else 0.0

    figures = {"reached": reached(t_cycle, swing, LEAST_SWING), "tank_vpk": final_tank / 2}
    if figures["reached"]:
        figures["envelope_ns"] = 1e9 * settling_time_db(t_cycle, swing)
    return figures


if __name__ == "__main__":
    figures = envelope_figures(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
