"""scripts/wakefull_record.py on synthetic wake-ups whose frequency creeps after release."""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "wakefull_record.py"

RELEASE = 1e-6
STEP = 0.125e-9
F0 = 400e6


def write_wake(folder, creep_hz, creep_tau):
    """A 400 MHz wake-up whose frequency starts creep_hz low and recovers with creep_tau."""
    folder.mkdir(parents=True)
    t = np.arange(0, 5e-6 + STEP / 2, STEP)
    after = np.clip(t - RELEASE, 0, None)
    freq = F0 - creep_hz * np.exp(-after / creep_tau)
    phase = 2 * np.pi * np.cumsum(freq) * STEP
    amplitude = np.where(t > RELEASE, 0.4 * (1 - np.exp(-after / 20e-9)), 0.0)
    diff = amplitude * np.sin(phase)
    columns = {
        "time": t,
        "v(outp)": 1.25 + diff / 2,
        "v(outn)": 1.25 - diff / 2,
        "v(xdut.xvco.gate)": np.full_like(t, 0.8),
        "i(vdd)": np.full_like(t, -4e-3),
        "v(xdut.xvco.vbank)": 0.88 - 0.1 * np.exp(-after / creep_tau),
    }
    rows = np.column_stack(list(columns.values()))
    np.savetxt(folder / "wakefull.txt", rows, fmt="%.10e", header=" ".join(columns), comments="")


def run(runs, out, *corners):
    return subprocess.run([sys.executable, str(SCRIPT), str(runs), str(out), *corners],
                          cwd=ROOT, capture_output=True, text=True)


def late_error_mhz(record, corner):
    line = next(line for line in record.read_text().splitlines() if line.startswith(f"| {corner} |"))
    return float(re.findall(r"([+-]\d+\.\d+) MHz", line)[0])


def test_fast_creep_passes(tmp_path):
    write_wake(tmp_path / "runs" / "tt", creep_hz=2e6, creep_tau=0.3e-6)
    result = run(tmp_path / "runs", tmp_path / "wakefull", "tt")
    assert result.returncode == 0, result.stderr
    assert abs(late_error_mhz(tmp_path / "wakefull.md", "tt")) < 0.02
    assert (tmp_path / "wakefull.png").stat().st_size > 0


def test_slow_creep_fails_with_its_size(tmp_path):
    # 4 MHz low recovering over 2 us: 2 us after release it is 4 (e^-1 - e^-2) = 0.93 MHz below the last window
    write_wake(tmp_path / "runs" / "tt", creep_hz=0.1e6, creep_tau=0.3e-6)
    write_wake(tmp_path / "runs" / "ss_cold", creep_hz=4e6, creep_tau=2e-6)
    result = run(tmp_path / "runs", tmp_path / "wakefull", "tt", "ss_cold")
    assert result.returncode != 0
    assert "ss_cold" in result.stderr and "tt" not in result.stderr.split("at ")[-1]
    assert abs(late_error_mhz(tmp_path / "wakefull.md", "ss_cold") + 0.93) < 0.05


def test_missing_run_fails(tmp_path):
    write_wake(tmp_path / "runs" / "tt", creep_hz=2e6, creep_tau=0.3e-6)
    result = run(tmp_path / "runs", tmp_path / "wakefull", "tt", "ff_hot")
    assert result.returncode != 0
    assert "ff_hot" in result.stderr


def test_no_corner_fails(tmp_path):
    result = run(tmp_path / "runs", tmp_path / "wakefull")
    assert result.returncode != 0
