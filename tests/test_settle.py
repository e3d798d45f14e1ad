import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from helpers import write_pairs

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "settle.py"
CASES = Path(__file__).resolve().parent / "cases"
EVENTS, END = [0.0, 35e-6, 70e-6], 100e-6
WINDOWS = "0:30e-6,35e-6:65e-6,70e-6:100e-6"
OPTIONS = ["--idle-ma", "5", "--least-ua", "bias=5,gm=2000,tia_i=500,tia_q=500",
           "--output-band", "0.2:0.5", "--input-ratio", "0.6"]
LEVEL = 0.34
RUNNING = {"supply": 10e-3, "bias": 20e-6, "gm": 6e-3, "tia_i": 1.1e-3, "tia_q": 1.1e-3}


def run(folder, windows=WINDOWS):
    done = subprocess.run([sys.executable, SCRIPT, "--windows", windows, *OPTIONS],
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done, {name: float(value) for name, value in figures.items()}


def write_run(folder, current_delays, output_delays, dead=(), levels=None, input_ratio=0.6):
    """A record in which each event starts after its delays; names in `dead` stay at zero after the second event."""
    time = np.linspace(0, END, 20001)
    levels = levels or [LEVEL] * 4
    columns = {name: np.zeros_like(time) for name in RUNNING}
    outputs = [np.full_like(time, 1.2) for _ in range(4)]
    inputs = [np.full_like(time, 0.7) for _ in range(4)]
    for number, edge in enumerate(EVENTS):
        end = EVENTS[number + 1] if number + 1 < len(EVENTS) else END + 1
        inside = (time >= edge) & (time < end)
        started = inside & (time >= edge + current_delays[number])
        for name, value in RUNNING.items():
            if not (number >= 1 and name in dead):
                columns[name][started] = value
        for k in range(4):
            delay = output_delays[number] if k == 2 else output_delays[number] / 2
            settled = inside & (time >= edge + delay)
            outputs[k][inside] = np.where(settled[inside], levels[k], 1.2)
            common = (levels[2 * (k // 2)] + levels[2 * (k // 2) + 1]) / 2
            inputs[k][inside] = np.where(settled[inside], input_ratio * common, 0.7)
    for name in columns:
        columns[name][(time >= 30e-6) & (time < 35e-6)] = 0.0
    blocks = [columns[name] for name in ("bias", "gm", "tia_i", "tia_q")]
    write_pairs(folder / "startup.txt", time, columns["supply"], *outputs, *inputs, *blocks)


def test_slower_first_event_sets_figure(tmp_path):
    print("settle: first event 8 us, the others 3 us")
    write_run(tmp_path, [8e-6, 3e-6, 3e-6], [2e-6, 2e-6, 2e-6])
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["event1_current_us"] == pytest.approx(8.0, abs=0.01)
    assert figures["event2_current_us"] == pytest.approx(3.0, abs=0.01)
    assert figures["event3_faults"] == 0
    assert figures["settle_us"] == pytest.approx(8.0, abs=0.01)


def test_slower_last_event_sets_figure(tmp_path):
    print("settle: release with the bias running takes 9 us")
    write_run(tmp_path, [3e-6, 3e-6, 3e-6], [2e-6, 2e-6, 9e-6])
    figures = run(tmp_path)[1]
    assert figures["event3_outputs_us"] == pytest.approx(9.0, abs=0.01)
    assert figures["settle_us"] == pytest.approx(9.0, abs=0.01)


def test_slow_output_sets_figure(tmp_path):
    print("settle: one output 12 us late after the second event")
    write_run(tmp_path, [3e-6, 3e-6, 3e-6], [2e-6, 12e-6, 2e-6])
    figures = run(tmp_path)[1]
    assert figures["event2_outputs_us"] == pytest.approx(12.0, abs=0.01)
    assert figures["settle_us"] == pytest.approx(12.0, abs=0.01)


def test_dead_bias_after_enable_fails_the_row(tmp_path):
    print("settle: the bias stays dead after the second event")
    write_run(tmp_path, [3e-6, 3e-6, 3e-6], [2e-6, 2e-6, 2e-6], dead=("supply", "bias", "gm", "tia_i", "tia_q"))
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "never started" in done.stderr
    assert figures["settle_us"] == pytest.approx(30.0, abs=0.01)


def test_dead_tia_fails_the_row(tmp_path):
    print("settle: TIA Q dead, its outputs settled at 0 V, supply still above its floor")
    write_run(tmp_path, [3e-6, 3e-6, 3e-6], [2e-6, 2e-6, 2e-6], dead=("tia_q",), levels=[LEVEL, LEVEL, 0.0, 0.0])
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "tia_q draws" in done.stderr and "outside 0.2 to 0.5 V" in done.stderr
    assert figures["event1_faults"] >= 3
    assert figures["settle_us"] == pytest.approx(30.0, abs=0.01)


def test_high_output_level_fails_the_row(tmp_path):
    print("settle: outputs settle at 0.6 V, above the band")
    write_run(tmp_path, [3e-6, 3e-6, 3e-6], [2e-6, 2e-6, 2e-6], levels=[0.6] * 4)
    figures = run(tmp_path)[1]
    assert figures["event1_faults"] == 4
    assert figures["settle_us"] == pytest.approx(30.0, abs=0.01)


@pytest.mark.parametrize("ratio", [0.3, 1.2])
def test_wrong_input_ratio_fails_the_row(tmp_path, ratio):
    print(f"settle: inputs at {ratio} of the output level instead of 0.6")
    write_run(tmp_path, [3e-6, 3e-6, 3e-6], [2e-6, 2e-6, 2e-6], input_ratio=ratio)
    done, figures = run(tmp_path)
    assert "of its output level" in done.stderr
    assert figures["event1_faults"] == 4
    assert figures["settle_us"] == pytest.approx(30.0, abs=0.01)


def test_bad_windows_fail(tmp_path):
    print("settle: a window that ends before it starts")
    write_run(tmp_path, [3e-6, 3e-6, 3e-6], [2e-6, 2e-6, 2e-6])
    done, figures = run(tmp_path, windows="30e-6:0")
    assert done.returncode != 0 and "second larger" in done.stderr
    assert "settle_us" not in figures


def test_missing_block_floor_fails(tmp_path):
    print("settle: block floors without the Gm")
    write_run(tmp_path, [3e-6, 3e-6, 3e-6], [2e-6, 2e-6, 2e-6])
    options = [word.replace("gm=2000,", "") for word in OPTIONS]
    done = subprocess.run([sys.executable, SCRIPT, "--windows", WINDOWS, *options],
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode != 0 and "--least-ua" in done.stderr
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


def test_record_without_levels_fails(tmp_path):
    print("settle: a record of supply current and outputs alone")
    (tmp_path / "startup.txt").write_text((CASES / "outputs_only_startup.txt").read_text())
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "26 were expected" in done.stderr
    assert not figures
