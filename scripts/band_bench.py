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
TIMINGS = ["search", "select", "pd_search", "pd_select"]
FIGURES = ["checks", "failures", "calibration_us", "missing_edge_wrong", "missing_edge_flagged", "missing_edge_cases",
           *(f"{kind}_{figure}" for kind in TIMINGS for figure in ("count", "us", "mean_us"))]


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


def bench_table(path, run_dir, name):
    """The plain form of a checked VCO table, for the bench."""
    plain = run_dir / f"table_{name}.txt"
    write_bench_table(read_vco_table(path), plain)
    return plain


def run_jobs(jobs, program, run_dir):
    """Run the bench once per job, two at a time; returns {name: figures}."""
    results = {}
    pending, running = list(jobs), []
    while pending or running:
        while pending and len(running) < PARALLEL:
            name, arguments = pending.pop(0)
            log = run_dir / f"band_search_{name}.log"
            process = subprocess.Popen(["vvp", "-n", str(program), *arguments, f"+corner={name}"],
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            running.append((name, process, log))
        name, process, log = running.pop(0)
        output = finish(process, log)
        results[name] = {key: figure(output, key, log) for key in FIGURES}
        if results[name]["checks"] < 1:
            raise BenchError(f"{log}: the bench made no check")
    return results


def run_tables(tables, drifts, run_dir):
    # Check every table before any simulation
    jobs = []
    for path in tables:
        corner = Path(path).stem.removeprefix("vco_table_")
        jobs.append((corner, [f"+table={bench_table(path, run_dir, corner)}"]))
    for calibration, selection in drifts:
        name = f"{Path(calibration).stem.removeprefix('drift_table_')}_to_{Path(selection).stem.removeprefix('drift_table_')}"
        jobs.append((name, [f"+table={bench_table(selection, run_dir, name + '_selection')}",
                            f"+cal_table={bench_table(calibration, run_dir, name + '_calibration')}"]))

    program = run_dir / "band_search_tb.vvp"
    compile_bench([DESIGN, BENCH], program)
    results = run_jobs(jobs, program, run_dir)

    # A figure of a kind of start that never ran would read as a time of zero
    drift_names = {name for name, _ in jobs[len(tables):]}
    for name, result in results.items():
        needed = ["select_count"] if name in drift_names else \
            [f"{kind}_count" for kind in TIMINGS] + ["missing_edge_cases"]
        empty = [key for key in needed if result[key] < 1]
        if empty:
            raise BenchError(f"run {name} made no start of {', '.join(empty)}")
    for name, result in results.items():
        print(f"{name}: failures {result['failures']:.0f}, search {result['search_us']:.3f} us, "
              f"selection {result['select_us']:.3f} us, missing-edge wrong codes {result['missing_edge_wrong']:.0f} "
              f"of {result['missing_edge_cases']:.0f}", file=sys.stderr)
    return results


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


def mean_of(results, key, count_key):
    """Mean over every run's cases, from each run's own mean and count."""
    count = sum(result[count_key] for result in results.values())
    return sum(result[key] * result[count_key] for result in results.values()) / count if count else 0.0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", nargs="+", help="VCO tables, vco_table_CORNER.txt")
    parser.add_argument("--drift", nargs=2, action="append", default=[], metavar=("CALIBRATION", "SELECTION"),
                        help="calibrate on one table and select on another (drift_table_NAME.txt)")
    parser.add_argument("--reset", action="store_true", help="run the reset test too")
    args = parser.parse_args()

    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/band_bench").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        results = run_tables(args.tables, args.drift, run_dir)
        unknown = run_reset(run_dir) if args.reset else None
    except (BenchError, MeasureError, OSError) as error:
        sys.exit(f"band_bench: {error}")

    def total(key):
        return sum(result[key] for result in results.values())

    def largest(key):
        return max(result[key] for result in results.values())

    print(f"failures = {total('failures'):.0f}")
    for kind in TIMINGS:
        print(f"{kind}_us = {largest(kind + '_us'):.3f}")
        print(f"{kind}_mean_us = {mean_of(results, kind + '_mean_us', kind + '_count'):.3f}")
    print(f"calibration_us = {largest('calibration_us'):.3f}")
    wrong, cases = total("missing_edge_wrong"), total("missing_edge_cases")
    print(f"missing_edge_wrong = {wrong:.0f}")
    print(f"missing_edge_flagged = {total('missing_edge_flagged'):.0f}")
    print(f"missing_edge_cases = {cases:.0f}")
    if wrong > 0:
        print(f"listed miss: with 1 % of fdiv edges missing, {wrong:.0f} of {cases:.0f} starts end on a code that "
              "does not reach the channel, without err; no clock faster than fdiv sees a missing edge "
              "(doc/band_search.md, Limits)")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
