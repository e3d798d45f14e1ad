import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from helpers import write_pairs

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "sideband.py"
CASES = Path(__file__).resolve().parent / "cases"
TONE = 300e3
LO = 920e6
START, STOP = 0.3e-6, 1.3e-6


def run(folder):
    done = subprocess.run([sys.executable, SCRIPT, "--tone", str(TONE), "--lo", str(LO), "--start", str(START), "--stop", str(STOP)],
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done, {name: float(value) for name, value in figures.items()}


def write_run(folder, frequency, i_amplitude, q_amplitude, q_lag_deg, rf_amplitude=0.01, level=0.0, tail=0.0, settling=125e-9,
              ripple=0.0):
    # sample unevenly, as a transient does
    steps = np.random.default_rng(7).uniform(10e-12, 60e-12, 40000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= 1.31e-6]
    decay = tail * np.exp(-time / settling)
    lo_ripple = ripple * np.cos(2 * np.pi * LO * time) + 0.5 * ripple * np.cos(4 * np.pi * LO * time + 1)
    i_out = i_amplitude * np.cos(2 * np.pi * frequency * time + 0.3) + level + decay + lo_ripple
    q_out = q_amplitude * np.cos(2 * np.pi * frequency * time + 0.3 - math.radians(q_lag_deg)) - level - 0.5 * decay - lo_ripple
    write_pairs(folder / "baseband.txt", time, i_out, q_out)
    (folder / "rf_amplitude.txt").write_text(f"{rf_amplitude}\n")


def test_tone_above_lo_reads_wanted(tmp_path):
    print("sideband: a tone with Q lagging I by 90 degrees, gain 14 dB")
    write_run(tmp_path, TONE, 0.05012, 0.05012, 90)
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["gain_db"] == pytest.approx(14.0, abs=0.05)
    assert figures["gain_i_db"] == pytest.approx(14.0, abs=0.05)
    assert figures["sideband_db"] > 60


def test_level_and_tail_do_not_leak_into_the_tone(tmp_path):
    print("sideband: a third of a period of record with a 40 mV level and a 0.2 V settling tail")
    write_run(tmp_path, TONE, 0.05012, 0.05012, 90, level=0.04, tail=0.2)
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["gain_db"] == pytest.approx(14.0, abs=0.01)
    assert figures["sideband_db"] > 60
    assert figures["settling_ns"] == pytest.approx(125, abs=1)


def test_tail_beyond_the_search_range_fails(tmp_path):
    print("sideband: a 5 us tail, far slower than any TIA setting, is refused")
    write_run(tmp_path, TONE, 0.05012, 0.05012, 90, tail=0.2, settling=5e-6)
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "search range" in done.stderr
    assert not figures


def test_lo_ripple_does_not_leak_into_the_tone(tmp_path):
    print("sideband: 20 mV of ripple at the LO and its second harmonic, on uneven time steps")
    write_run(tmp_path, TONE, 0.05012, 0.05012, 90, tail=0.2, ripple=0.02)
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["gain_db"] == pytest.approx(14.0, abs=0.01)
    assert figures["sideband_db"] > 60


def test_tone_below_lo_reads_negative(tmp_path):
    print("sideband: Q leading I puts the tone below the LO")
    write_run(tmp_path, TONE, 0.05012, 0.05012, -90)
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["sideband_db"] < -60


def test_gain_catches_factor_of_two(tmp_path):
    print("sideband: half the RF amplitude doubles the gain")
    write_run(tmp_path, TONE, 0.05012, 0.05012, 90, rf_amplitude=0.005)
    figures = run(tmp_path)[1]
    assert figures["gain_db"] == pytest.approx(20.02, abs=0.05)


def test_known_imbalance(tmp_path):
    print("sideband: 1 dB of gain error and 5 degrees of phase error")
    write_run(tmp_path, TONE, 0.05, 0.05 * 10 ** (1 / 20), 95)
    g, phi = 10 ** (1 / 20), math.radians(5)
    expected = 10 * math.log10((1 + 2 * g * math.cos(phi) + g * g) / (1 - 2 * g * math.cos(phi) + g * g))
    assert run(tmp_path)[1]["sideband_db"] == pytest.approx(expected, abs=0.05)


def test_i_and_q_gains_apart_in_both_orders(tmp_path):
    print("sideband: I and Q gains are read separately")
    write_run(tmp_path, TONE, 0.02, 0.04, 90)
    figures = run(tmp_path)[1]
    assert figures["gain_q_db"] - figures["gain_i_db"] == pytest.approx(6.02, abs=0.05)
    write_run(tmp_path, TONE, 0.04, 0.02, 90)
    figures = run(tmp_path)[1]
    assert figures["gain_i_db"] - figures["gain_q_db"] == pytest.approx(6.02, abs=0.05)


def test_missing_file_fails(tmp_path):
    print("sideband: no baseband file")
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "baseband.txt is missing" in done.stderr
    assert not figures


@pytest.mark.parametrize("case", ["garbled_baseband.txt", "short_row_baseband.txt"])
def test_garbled_file_fails(tmp_path, case):
    print(f"sideband: garbled input {case}")
    (tmp_path / "baseband.txt").write_text((CASES / case).read_text())
    (tmp_path / "rf_amplitude.txt").write_text("0.01\n")
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "sideband:" in done.stderr
    assert not figures


def test_short_record_fails(tmp_path):
    print("sideband: a record that ends before the window")
    time = np.arange(0, 1.0e-6, 20e-12)
    write_pairs(tmp_path / "baseband.txt", time, np.cos(time), np.sin(time))
    (tmp_path / "rf_amplitude.txt").write_text("0.01\n")
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "not inside the record" in done.stderr
    assert not figures
