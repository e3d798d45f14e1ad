"""Datasheet plot readers"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from datasheet_plots import NOISE_SWEEP, RESPONSE_SWEEP, band_edge, read_noise, read_response, read_levels, read_samples, read_sweep
from helpers import write_pairs
from measure import MeasurementError

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "datasheet_plots.py"


def sweep(start, stop, points):
    return np.logspace(math.log10(start), math.log10(stop), points)


def write_response(path, corner_hz=1.27e6, points=RESPONSE_SWEEP[2]):
    """A one-pole response of 65 dB ohm, cut short when points is below the sweep's count."""
    frequency = sweep(*RESPONSE_SWEEP)[:points]
    zt_db = 65 - 10 * np.log10(1 + (frequency / corner_hz) ** 2)
    write_pairs(path, frequency, zt_db)


def write_values(path, values, row="image_rejection"):
    lines = ["row,where,value,unit,netlist", "noise,tt,3.9,nV/rtHz,layout"]
    lines += [f"{row},tt sample {seed},{value},dB,layout" for seed, value in enumerate(values, 1)]
    path.write_text("\n".join(lines) + "\n")


def write_noise(path):
    """The deck's sweep of 11 points a decade from 30 kHz, which lands on 300 kHz."""
    frequency = NOISE_SWEEP[0] * 10 ** (np.arange(NOISE_SWEEP[2]) / 11)
    gain = np.full_like(frequency, 5.2)
    rf_part = np.full_like(frequency, 3.07)
    baseband_part = 2.4 * np.sqrt(300e3 / frequency)
    write_pairs(path, frequency, baseband_part * gain, gain, rf_part, baseband_part, np.hypot(rf_part, baseband_part))


def test_response_reads_back(tmp_path):
    print("datasheet_plots: one-pole response with its corner at 1.27 MHz")
    write_response(tmp_path / "tia_response.txt")
    frequency, zt_db = read_response(tmp_path / "tia_response.txt")
    edge_hz, edge_db = band_edge(frequency, zt_db)
    assert zt_db[0] == pytest.approx(65, abs=1e-3)
    assert edge_db == pytest.approx(zt_db[0] - 3)
    assert edge_hz == pytest.approx(1.27e6, rel=0.01)


def test_response_missing(tmp_path):
    with pytest.raises(MeasurementError, match="is missing"):
        read_response(tmp_path / "tia_response.txt")


def test_response_garbled(tmp_path):
    path = tmp_path / "tia_response.txt"
    write_response(path)
    path.write_text(path.read_text().replace("e+01", "e+0l", 1))
    with pytest.raises(MeasurementError, match="not a row of numbers"):
        read_response(path)


def test_response_cut_short(tmp_path):
    write_response(tmp_path / "tia_response.txt", points=250)
    with pytest.raises(MeasurementError, match="250 points where the sweep has 401"):
        read_response(tmp_path / "tia_response.txt")


def test_samples_read_back(tmp_path):
    values = [40.0 + seed for seed in range(20)]
    write_values(tmp_path / "values.csv", values)
    assert read_samples(tmp_path / "values.csv", "image_rejection", 20) == values


def test_samples_missing(tmp_path):
    with pytest.raises(MeasurementError, match="is missing"):
        read_samples(tmp_path / "values.csv", "image_rejection", 20)


def test_samples_empty(tmp_path):
    (tmp_path / "values.csv").write_text("")
    with pytest.raises(MeasurementError, match="header"):
        read_samples(tmp_path / "values.csv", "image_rejection", 20)


def test_samples_garbled(tmp_path):
    write_values(tmp_path / "values.csv", [45.0] * 19 + ["4x.2"])
    with pytest.raises(MeasurementError, match="is not a number"):
        read_samples(tmp_path / "values.csv", "image_rejection", 20)


def test_samples_short(tmp_path):
    write_values(tmp_path / "values.csv", [45.0] * 19)
    with pytest.raises(MeasurementError, match="for 19 samples"):
        read_samples(tmp_path / "values.csv", "image_rejection", 20)


def test_noise_reads_back(tmp_path):
    write_noise(tmp_path / "noise_offset.txt")
    frequency, columns, point = read_noise(tmp_path / "noise_offset.txt")
    assert frequency[point] == pytest.approx(300e3, rel=1e-3)
    assert columns["total_nv"][point] == pytest.approx(math.hypot(3.07, 2.4), rel=1e-3)
    assert columns["offset_gain"][0] == pytest.approx(5.2)


def test_noise_missing(tmp_path):
    with pytest.raises(MeasurementError, match="is missing"):
        read_noise(tmp_path / "noise_offset.txt")


def test_noise_garbled(tmp_path):
    path = tmp_path / "noise_offset.txt"
    write_noise(path)
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:7])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="7 columns where 10 were expected"):
        read_noise(path)


def test_plot_fails_loudly_without_data(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "noise", str(tmp_path), str(tmp_path / "noise.png"),
                           "--target", "plot_noise", "--command", "none"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "noise_offset.txt is missing" in done.stderr
    assert not (tmp_path / "noise.png").exists()


def test_image_plot_size(tmp_path):
    (tmp_path / "spec").mkdir()
    write_values(tmp_path / "spec" / "values.csv", [45.0 + seed for seed in range(20)])
    done = subprocess.run([sys.executable, SCRIPT, "image", str(tmp_path), str(tmp_path / "image_rejection.png"),
                           "--target", "plot_image", "--command", "signoff sim"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    header = (tmp_path / "image_rejection.png").read_bytes()[16:24]
    assert (int.from_bytes(header[:4], "big"), int.from_bytes(header[4:], "big")) == (640, 400)


def write_sweep(path, rows):
    lines = ["# Generated by scripts/model_sweep.py from a test.", "sweep,level_dbm,value,iip3_dbm"] + rows
    path.write_text("\n".join(lines) + "\n")


def test_sweep_reads_back(tmp_path):
    print("datasheet_plots: blocker sweep of five levels")
    rows = [f"blocker,{level},{-0.01 * (level + 32):.4f}," for level in range(-30, -20, 2)]
    write_sweep(tmp_path / "sweep.csv", rows + ["two_tone,-40,-120.0,7.0"])
    levels, changes = read_sweep(tmp_path / "sweep.csv", "blocker")
    assert list(levels) == [-30, -28, -26, -24, -22]
    assert changes[-1] == pytest.approx(-0.10)


def test_sweep_missing(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_sweep(tmp_path / "sweep.csv", "blocker")


def test_sweep_garbled(tmp_path):
    write_sweep(tmp_path / "sweep.csv", ["blocker,-30,-0.02,", "blocker,-28,oops,", "blocker,-26,-0.06,", "blocker,-24,-0.08,"])
    with pytest.raises(MeasurementError, match="not a level and a value"):
        read_sweep(tmp_path / "sweep.csv", "blocker")


def test_sweep_too_short(tmp_path):
    write_sweep(tmp_path / "sweep.csv", ["blocker,-30,-0.02,", "blocker,-28,-0.04,"])
    with pytest.raises(MeasurementError, match="fewer than 4"):
        read_sweep(tmp_path / "sweep.csv", "blocker")


def test_levels_read_back(tmp_path):
    print("datasheet_plots: transistor blocker levels")
    (tmp_path / "levels.txt").write_text("-18 -0.3712\n-15 -0.7400\n-12 -1.4400\n-9 -2.9000\n")
    levels, changes = read_levels(tmp_path / "levels.txt")
    assert list(levels) == [-18, -15, -12, -9]
    assert changes[2] == pytest.approx(-1.44)


def test_levels_missing(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_levels(tmp_path / "levels.txt")


def test_levels_garbled(tmp_path):
    (tmp_path / "levels.txt").write_text("-18 -0.37\n-15 oops\n-12 -1.44\n")
    with pytest.raises(MeasurementError, match="not a level and a change"):
        read_levels(tmp_path / "levels.txt")


def test_levels_too_few(tmp_path):
    (tmp_path / "levels.txt").write_text("-15 -0.74\n-12 -1.44\n")
    with pytest.raises(MeasurementError, match="fewer than 3"):
        read_levels(tmp_path / "levels.txt")
