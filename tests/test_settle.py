import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from helpers import write_pairs

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "settle.py"
CASES = Path(__file__).resolve().parent / "cases"
EVENTS, END = [0.0, 35e-6], 65e-6
WINDOWS = "0:30e-6,35e-6:65e-6"


def run(folder):
    done = subprocess.run([sys.executable, SCRIPT, "--windows", WINDOWS, "--idle-ma", "5"],
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done, {name: float(value) for name, value in figures.items()}


def step(time, edge, delay, final):
    """Zero until edge + delay, then final: a start that takes exactly `delay`."""
    return np.where(time >= edge + delay, final, 0.0)


def write_run(folder, current_delays, output_delays, dead_second=False):
    time = np.linspace(0, END, 65001)
    supply = np.zeros_like(time)
    outputs = [np.full_like(time, 1.2) for _ in range(4)]
    for number, edge in enumerate(EVENTS):
        end = EVENTS[number + 1] if number + 1 < len(EVENTS) else END + 1
        inside = (time >= edge) & (time < end)
        level = 0.0 if dead_second and number == 1 else 10e-3
        supply[inside] = step(time, edge, current_delays[number], level)[inside]
        supply[(time >= 30e-6) & (time < 35e-6)] = 0.0
        for k, output in enumerate(outputs):
            delay = output_delays[number] if k == 2 else output_delays[number] / 2
            output[inside] = np.where(time[inside] >= edge + delay, 0.3, 1.2)
    write_pairs(folder / "startup.txt", time, supply, *outputs)


def test_slower_first_event_sets_figure(tmp_path):
    print("settle: first event 8 us, second 3 us")
    write_run(tmp_path, [8e-6, 3e-6], [2e-6, 2e-6])
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["event1_current_us"] == pytest.approx(8.0, abs=0.01)
    assert figures["event2_current_us"] == pytest.approx(3.0, abs=0.01)
    assert figures["settle_us"] == pytest.approx(8.0, abs=0.01)


def test_slower_second_event_sets_figure(tmp_path):
    print("settle: first event 3 us, second 8 us")
    write_run(tmp_path, [3e-6, 8e-6], [2e-6, 2e-6])
    assert run(tmp_path)[1]["settle_us"] == pytest.approx(8.0, abs=0.01)


def test_slow_output_sets_figure(tmp_path):
    print("settle: one output 12 us late after the second event")
    write_run(tmp_path, [3e-6, 3e-6], [2e-6, 12e-6])
    figures = run(tmp_path)[1]
    assert figures["event2_outputs_us"] == pytest.approx(12.0, abs=0.01)
    assert figures["settle_us"] == pytest.approx(12.0, abs=0.01)


def test_dead_bias_after_enable_fails_the_row(tmp_path):
    print("settle: the bias stays dead after the second event")
    write_run(tmp_path, [3e-6, 3e-6], [2e-6, 2e-6], dead_second=True)
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "never started" in done.stderr
    assert figures["settle_us"] == pytest.approx(30.0, abs=0.01)


def test_bad_windows_fail(tmp_path):
    print("settle: a window that ends before it starts")
    write_run(tmp_path, [3e-6, 3e-6], [2e-6, 2e-6])
    done = subprocess.run([sys.executable, SCRIPT, "--windows", "30e-6:0", "--idle-ma", "5"],
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode != 0 and "EDGE:END" in done.stderr
    assert "settle_us" not in done.stdout


def test_missing_file_fails(tmp_path):
    print("settle: no start-up record")
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "startup.txt is missing" in done.stderr
    assert not figures


def test_garbled_file_fails(tmp_path):
    print("settle: garbled start-up record")
    (tmp_path / "startup.txt").write_text((CASES / "garbled_baseband.txt").read_text())
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "settle:" in done.stderr
    assert not figures
