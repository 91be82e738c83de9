#!/usr/bin/env python3
"""Run the band search's Icarus testbench on VCO tables, and optionally its reset test."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.common import MeasureError  # noqa: E402
from measure.vco_table import read_vco_table, write_bench_table  # noqa: E402

DESIGN = ROOT / "rtl/band_search.sv"
BENCH = ROOT / "rtl/band_search_tb.sv"
RESET_BENCH = ROOT / "rtl/band_search_reset_tb.sv"
PARALLEL = 2


class BenchError(RuntimeError):
    pass


def compile_bench(sources, output):
    result = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(output), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise BenchError(f"iverilog failed on {' '.join(map(str, sources))}:\n{result.stderr}")


def figure(text, name, log):
    values = re.findall(rf"^{name} = (\S+)$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{log}: expected one line '{name} = ...', found {len(values)}")
    try:
        return float(values[0])
    except ValueError:
        raise BenchError(f"{log}: {name} = {values[0]} is no number") from None


def finish(process, log):
    output, _ = process.communicate()
    log.write_text(output)
    if process.returncode != 0:
        raise BenchError(f"vvp exited with {process.returncode}, see {log}")
    return output


def run_tables(tables, run_dir):
    # Check every table before any simulation
    jobs = []
    for path in tables:
        corner = Path(path).stem.removeprefix("vco_table_")
        plain = run_dir / f"table_{corner}.txt"
        write_bench_table(read_vco_table(path), plain)
        jobs.append((corner, plain))

    program = run_dir / "band_search_tb.vvp"
    compile_bench([DESIGN, BENCH], program)

    # Two simulations at a time
    failures, search_us = 0, 0.0
    pending, running = list(jobs), []
    while pending or running:
        while pending and len(running) < PARALLEL:
            corner, plain = pending.pop(0)
            log = run_dir / f"band_search_{corner}.log"
            process = subprocess.Popen(["vvp", "-n", str(program), f"+table={plain}", f"+corner={corner}"],
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            running.append((corner, process, log))
        corner, process, log = running.pop(0)
        output = finish(process, log)
        corner_failures = int(figure(output, "failures", log))
        corner_search_us = figure(output, "search_us", log)
        failures += corner_failures
        search_us = max(search_us, corner_search_us)
        print(f"{corner}: failures {corner_failures}, search {corner_search_us:.3f} us", file=sys.stderr)
    return failures, search_us


def run_reset(run_dir):
    program = run_dir / "band_search_reset_tb.vvp"
    compile_bench([DESIGN, RESET_BENCH], program)
    log = run_dir / "band_search_reset.log"
    process = subprocess.Popen(["vvp", "-n", str(program)], stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    output = finish(process, log)
    if figure(output, "reset_checks", log) < 1:
        raise BenchError(f"{log}: the reset test made no check")
    return int(figure(output, "unknown_outputs", log))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", nargs="+", help="VCO tables, vco_table_CORNER.txt")
    parser.add_argument("--reset", action="store_true", help="run the reset test too")
    args = parser.parse_args()

    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/band_bench").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        failures, search_us = run_tables(args.tables, run_dir)
        unknown = run_reset(run_dir) if args.reset else None
    except (BenchError, MeasureError, OSError) as error:
        sys.exit(f"band_bench: {error}")

    print(f"failures = {failures}")
    print(f"search_us = {search_us:.3f}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
