import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from helpers import write_pairs

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "image_rejection.py"
CASES = Path(__file__).resolve().parent / "cases"
LO = 920e6
PERIODS = 4


def run(folder):
    done = subprocess.run([sys.executable, SCRIPT, "--lo", str(LO), "--start", "0", "--periods", str(PERIODS)],
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done, {name: float(value) for name, value in figures.items()}


def write_windows(folder, q_late_deg=0.0, swap_q=False, feedthrough=0.0):
    """Switch currents of the four 25% windows for both signs of the RF current, with both Q clocks late
    by q_late_deg and an LO feedthrough current of the given amplitude that does not follow the RF current."""
    time = np.linspace(0, PERIODS / LO, PERIODS * 3600 + 1)
    angle = (time * LO * 360.0) % 360.0
    i_plus = angle < 180
    q_plus = ((angle - 90 - q_late_deg) % 360) < 180
    w0, w1 = i_plus & ~q_plus, i_plus & q_plus
    w2, w3 = ~i_plus & q_plus, ~i_plus & ~q_plus
    i_current = 1e-4 * (w0.astype(float) - w2)
    q_current = 1e-4 * ((w1.astype(float) - w3) if swap_q else (w3.astype(float) - w1))
    spur_i = feedthrough * np.cos(2 * np.pi * LO * time + 0.4)
    spur_q = 0.7 * feedthrough * np.cos(2 * np.pi * LO * time - 1.1)
    write_pairs(folder / "windows_positive.txt", time, i_current + spur_i, q_current + spur_q)
    write_pairs(folder / "windows_negative.txt", time, -i_current + spur_i, -q_current + spur_q)


def write_gains(folder, gain_i=1800.0, gain_q=1800.0):
    with open(folder / "tia_gain.txt", "w") as handle:
        handle.write(f"3.0e5 {gain_i.real:.9e} 3.0e5 {gain_i.imag:.9e} 3.0e5 {gain_q.real:.9e} 3.0e5 {gain_q.imag:.9e}\n")


def expected_db(ratio, phase_deg):
    phase = math.radians(phase_deg)
    return 10 * math.log10((1 + 2 * ratio * math.cos(phase) + ratio ** 2) / (1 - 2 * ratio * math.cos(phase) + ratio ** 2))


def test_ideal_quadrature_rejects_image(tmp_path):
    print("image_rejection: ideal windows and equal gains")
    write_windows(tmp_path)
    write_gains(tmp_path)
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["irr_db"] > 60


def test_q_skew_is_a_gain_error(tmp_path):
    print("image_rejection: Q clocks 2.5 degrees late widen W0 and W2")
    write_windows(tmp_path, q_late_deg=2.5)
    write_gains(tmp_path)
    figures = run(tmp_path)[1]
    ratio = math.sin(math.radians(46.25)) / math.sin(math.radians(43.75))
    assert figures["iq_gain_error_db"] == pytest.approx(-20 * math.log10(ratio), abs=0.02)
    assert figures["iq_phase_error_deg"] == pytest.approx(0, abs=0.1)
    assert figures["irr_db"] == pytest.approx(expected_db(ratio, 0), abs=0.2)


def test_skew_and_tia_error_add_in_both_orders(tmp_path):
    print("image_rejection: skew and a 0.25 dB TIA error of the same and of opposite sign")
    write_windows(tmp_path, q_late_deg=2.5)
    skew = math.sin(math.radians(46.25)) / math.sin(math.radians(43.75))
    tia = 10 ** (0.25 / 20)
    write_gains(tmp_path, gain_i=1800.0 * tia, gain_q=1800.0)
    same = run(tmp_path)[1]["irr_db"]
    write_gains(tmp_path, gain_i=1800.0, gain_q=1800.0 * tia)
    opposite = run(tmp_path)[1]["irr_db"]
    assert same == pytest.approx(expected_db(skew * tia, 0), abs=0.2)
    assert same == pytest.approx(28.8, abs=0.2)
    assert opposite == pytest.approx(expected_db(skew / tia, 0), abs=0.3)
    assert opposite > same + 10


def test_tia_phase_error(tmp_path):
    print("image_rejection: 2 degrees of TIA phase error")
    write_windows(tmp_path)
    write_gains(tmp_path, gain_q=1800.0 * complex(math.cos(math.radians(2)), math.sin(math.radians(2))))
    figures = run(tmp_path)[1]
    assert abs(figures["iq_phase_error_deg"]) == pytest.approx(2.0, abs=0.05)
    assert figures["irr_db"] == pytest.approx(expected_db(1.0, 2.0), abs=0.2)


def test_lo_feedthrough_cancels(tmp_path):
    print("image_rejection: LO feedthrough as large as the window current, unequal on I and Q")
    write_windows(tmp_path, feedthrough=1e-4)
    write_gains(tmp_path)
    assert run(tmp_path)[1]["irr_db"] > 60


def test_swapped_q_windows_read_negative(tmp_path):
    print("image_rejection: W1 and W3 swapped put the wanted tone on the image")
    write_windows(tmp_path, swap_q=True)
    write_gains(tmp_path)
    assert run(tmp_path)[1]["irr_db"] < -60


def test_missing_gain_file_fails(tmp_path):
    print("image_rejection: no TIA gain file")
    write_windows(tmp_path)
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "tia_gain.txt is missing" in done.stderr
    assert not figures


def test_garbled_windows_fail(tmp_path):
    print("image_rejection: garbled window file")
    write_windows(tmp_path)
    (tmp_path / "windows_negative.txt").write_text((CASES / "garbled_baseband.txt").read_text())
    write_gains(tmp_path)
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "image_rejection:" in done.stderr
    assert not figures
