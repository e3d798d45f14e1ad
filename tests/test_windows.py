import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from helpers import write_pairs

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "windows.py"
CASES = Path(__file__).resolve().parent / "cases"
LO = 920e6
PERIOD = 1 / LO
PERIODS = 4
SUPPLY = 1.2
EDGE = 50e-12


def run(folder, threshold=0.5):
    done = subprocess.run([sys.executable, SCRIPT, "--lo", str(LO), "--start", str(PERIOD), "--periods", str(PERIODS),
                           "--threshold", str(threshold)],
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done, {name: float(value) for name, value in figures.items()}


def clock(time, rise, fall):
    """A 0 to SUPPLY clock with linear edges of EDGE, whose edges pass mid-swing at rise and fall (s, within a period)."""
    phase = time % PERIOD
    from_rise = (phase - rise + PERIOD / 2) % PERIOD - PERIOD / 2
    from_fall = (phase - fall + PERIOD / 2) % PERIOD - PERIOD / 2
    level = (((phase - rise) % PERIOD) < ((fall - rise) % PERIOD)).astype(float)
    level = np.where(np.abs(from_rise) < EDGE / 2, 0.5 + from_rise / EDGE, level)
    level = np.where(np.abs(from_fall) < EDGE / 2, 0.5 - from_fall / EDGE, level)
    return SUPPLY * level


def write_gates(folder, qp_late=0.0, ip_wide=0.0, qn_flat=False):
    """Ideal quadrature gate clocks, qp late by qp_late, and ip held high longer by ip_wide (s)."""
    time = np.linspace(0, (PERIODS + 2) * PERIOD, (PERIODS + 2) * 4000 + 1)
    gate_ip = clock(time, 0.0, PERIOD / 2 + ip_wide)
    gate_in = clock(time, PERIOD / 2, 0.0)
    gate_qp = clock(time, PERIOD / 4 + qp_late, 3 * PERIOD / 4 + qp_late)
    gate_qn = np.full_like(time, 0.02) if qn_flat else clock(time, 3 * PERIOD / 4, PERIOD / 4)
    write_pairs(folder / "gates.txt", time, gate_ip, gate_in, gate_qp, gate_qn)


def test_ideal_clocks_overlap_below_mid_swing(tmp_path):
    print("windows: ideal clocks with 50 ps edges, timed at 0.5 V and at mid-swing")
    write_gates(tmp_path)
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    for phase in ("ip", "in", "qp", "qn"):
        assert figures[f"gate_duty_{phase}_pct"] == pytest.approx(50, abs=0.05)
        assert figures[f"gate_rise_{phase}_ps"] == pytest.approx(40, abs=0.5)
        assert figures[f"gate_fall_{phase}_ps"] == pytest.approx(40, abs=0.5)
    # each edge passes 0.5 V 50 ps * 0.1 / 1.2 from mid-swing, so the two edges of a handover overlap by twice that
    assert figures["window_gap_ps"] == pytest.approx(-8.33, abs=0.1)
    assert figures["window_threshold_v"] == pytest.approx(0.5)
    assert run(tmp_path, threshold=0.6)[1]["window_gap_ps"] == pytest.approx(0, abs=0.1)


def test_late_clock_opens_one_gap_and_closes_another(tmp_path):
    print("windows: qp 10 ps late against qn")
    write_gates(tmp_path, qp_late=10e-12)
    figures = run(tmp_path)[1]
    assert figures["window_gap_01_ps"] == pytest.approx(1.67, abs=0.1)
    assert figures["window_gap_12_ps"] == pytest.approx(-8.33, abs=0.1)
    assert figures["window_gap_23_ps"] == pytest.approx(-18.33, abs=0.1)
    assert figures["window_gap_30_ps"] == pytest.approx(-8.33, abs=0.1)
    assert figures["window_gap_ps"] == pytest.approx(-18.33, abs=0.1)


def test_wide_clock_reads_its_duty_and_overlap(tmp_path):
    print("windows: ip held high 2 % of a period longer")
    write_gates(tmp_path, ip_wide=0.02 * PERIOD)
    figures = run(tmp_path)[1]
    assert figures["gate_duty_ip_pct"] == pytest.approx(52, abs=0.05)
    assert figures["gate_duty_in_pct"] == pytest.approx(50, abs=0.05)
    assert figures["window_gap_12_ps"] == pytest.approx(-8.33 - 0.02 * PERIOD * 1e12, abs=0.1)
    assert figures["window_gap_30_ps"] == pytest.approx(-8.33, abs=0.1)


def test_gate_that_does_not_switch_fails(tmp_path):
    print("windows: gate qn stuck low")
    write_gates(tmp_path, qn_flat=True)
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "gate qn swings" in done.stderr
    assert "window_gap_ps" not in figures


def test_missing_gates_fail(tmp_path):
    print("windows: no gate file")
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "gates.txt is missing" in done.stderr
    assert not figures


def test_garbled_gates_fail(tmp_path):
    print("windows: garbled gate file")
    (tmp_path / "gates.txt").write_text((CASES / "garbled_baseband.txt").read_text())
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "windows:" in done.stderr
    assert not figures
