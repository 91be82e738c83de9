"""Plain decks run from a command bench on the netlist that signoff hands it."""
import os
import subprocess
import sys

from measure import MeasureError, read_figures

ROOT = os.getcwd()


def prepare(run):
    # ngspice finds the project's includes from the run folder through sourcepath
    with open(os.path.join(run, ".spiceinit"), "w") as init:
        init.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
                   f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def simulate(bench, deck, run, outputs=()):
    """Run bench/DECK on signoff's header and netlist in the run folder; stale outputs are removed first."""
    for output in outputs:
        if os.path.exists(os.path.join(run, output)):
            os.remove(os.path.join(run, output))
    body = open(os.path.join(ROOT, "bench", deck)).read().split("\n", 1)[1]
    text = "\n".join([deck, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}", body])
    path = os.path.join(run, deck)
    open(path, "w").write(text)
    log = subprocess.run(["ngspice", "-b", path], cwd=run, capture_output=True, text=True)
    open(path.replace(".sp", ".log"), "w").write(log.stdout + log.stderr)
    if log.returncode != 0 or "rror" in log.stdout + log.stderr:
        sys.exit(f"{bench}: {deck} failed, see {path.replace('.sp', '.log')}")
    return log.stdout


def printed(bench, out, names):
    try:
        return read_figures(out, names)
    except MeasureError as error:
        sys.exit(f"{bench}: {error}")
