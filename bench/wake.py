"""Wake-up: tail settling from wake_bias.sp plus envelope settling from envelope.sp."""
import os
import subprocess
import sys

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.join(os.getcwd(), "bench"))
from envelope_post import envelope_figures
from measure import MeasureError, load_wrdata, settling_time_pct

RELEASE = 2e-6
ROOT = os.getcwd()
RUN = os.environ["SIGNOFF_DIR"]


def simulate(deck):
    body = open(os.path.join(ROOT, "bench", deck)).read().split("\n", 1)[1]
    text = "\n".join([deck, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}", body])
    path = os.path.join(RUN, deck)
    open(path, "w").write(text)
    log = subprocess.run(["ngspice", "-b", path], cwd=RUN, capture_output=True, text=True)
    open(path.replace(".sp", ".log"), "w").write(log.stdout + log.stderr)
    if log.returncode != 0 or "rror" in log.stdout + log.stderr:
        sys.exit(f"wake: {deck} failed, see {path.replace('.sp', '.log')}")
    return log.stdout


# ngspice finds the project's includes from the run folder through sourcepath
with open(os.path.join(RUN, ".spiceinit"), "w") as init:
    init.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
               f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")

out = simulate("wake_bias.sp")
final = [float(line.split("=")[1]) for line in out.splitlines() if line.startswith("itail_final_ma =")]
if len(final) != 1 or final[0] < 1.0:
    sys.exit(f"wake: awake tail current not found or not running: {final}")
wave = load_wrdata(os.path.join(RUN, "wake_bias.txt"), ["itail"], min_rows=100)
bias_settle = settling_time_pct(wave["time"], 1e3 * wave["itail"], final[0], 0.02, t0=RELEASE)

simulate("envelope.sp")
figures = envelope_figures(RUN)
if not figures["reached"]:
    sys.exit("wake: the envelope never settled")

envelope = figures["envelope_ns"] / 1e3
print(f"bias_settle_us = {1e6 * bias_settle:.4f}")
print(f"envelope_us = {envelope:.4f}")
print(f"wake_us = {1e6 * bias_settle + envelope:.4f}")
