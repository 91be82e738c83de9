#!/usr/bin/env python3
"""Take the band search through the kit's stock OpenROAD flow and print its slack and route violations."""
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
DESIGN = "band_search"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
FLOW_TIMEOUT_S = 3600
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"


class FlowError(RuntimeError):
    pass


def metric(path, key):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        value = json.loads(path.read_text())[key]
    except (json.JSONDecodeError, KeyError) as error:
        raise FlowError(f"{path}: no {key} ({error})") from None
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}")
    return value


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow")

    # make misses some configuration edits, so every run starts from an empty folder
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    environment = dict(os.environ, NUM_CORES="2")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *STAGES]
    log = work / "flow.log"
    with log.open("w") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment,
                                    timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow took more than {FLOW_TIMEOUT_S} s, see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"the flow exited with {result.returncode}, see {log}")


def gate_reset_test(work):
    """The reset test on the routed netlist, in zero delay."""
    netlist = work / f"results/sky130hd/{DESIGN}/base/6_final.v"
    if not netlist.is_file():
        raise FlowError(f"{netlist} is missing")
    program = work / "reset_gates.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-o", str(program),
         str(CELL_MODELS / "primitives.v"), str(CELL_MODELS / "sky130_fd_sc_hd.v"), str(netlist),
         str(ROOT / "rtl/band_search_reset_tb.sv")],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise FlowError(f"iverilog failed on the routed netlist:\n{compiled.stderr[-2000:]}")
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    (work / "reset_gates.log").write_text(result.stdout + result.stderr)
    values = re.findall(r"^unknown_outputs = (\d+)$", result.stdout, flags=re.MULTILINE)
    if result.returncode != 0 or len(values) != 1:
        raise FlowError(f"the reset test on the routed netlist gave no verdict, see {work / 'reset_gates.log'}")
    return int(values[0])


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build/flow"
    try:
        run_flow(work)
        logs = work / f"logs/sky130hd/{DESIGN}/base"
        setup = metric(logs / "6_report.json", "finish__timing__setup__ws")
        hold = metric(logs / "6_report.json", "finish__timing__hold__ws")
        violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
        unknown = gate_reset_test(work)
    except (FlowError, OSError) as error:
        sys.exit(f"band_flow: {error}")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"worst_slack_ns = {min(setup, hold):.4f}")
    print(f"route_violations = {int(violations)}")
    print(f"gate_unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
