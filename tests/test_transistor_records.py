"""Transistor record tests"""

import math

import numpy as np
import pytest

import transistor_records
import two_tone_table
from measure import MeasurementError, tones_fit

STEP = 1 / 920e6
TIME = 0.4e-6 + STEP * np.arange(int(3.3e-6 / STEP))


def record(tones=(0.2, 0.05), product=3e-4, floor=1e-5, sign=1):
    """I + jQ of two tones above the LO (below for sign -1), their product, a tail and a floor at 700 kHz."""
    low, high = transistor_records.TWO_TONE_OFFSETS_HZ
    signal = tones[0] * np.exp(2j * np.pi * sign * low * TIME + 0.3j) + tones[1] * np.exp(2j * np.pi * sign * high * TIME - 1.0j)
    signal = signal + product * np.exp(2j * np.pi * sign * 0.3e6 * TIME + 2.0j) + 0.02 * np.exp(-(TIME - TIME[0]) / 0.15e-6)
    signal = signal + 0.4 * np.exp(2j * np.pi * 5e6 * TIME) + 1e-3 + floor * np.exp(-2j * np.pi * 0.7e6 * TIME)
    return signal


def test_tones_fit_parts_close_tones():
    print("fitting tones 300 kHz apart with a settling tail")
    frequencies = transistor_records.envelope_frequencies()
    amplitudes = dict(zip(frequencies, np.abs(tones_fit(TIME, record(), frequencies))))
    assert amplitudes[0.3e6] == pytest.approx(3e-4, rel=1e-3)
    assert amplitudes[-0.7e6] == pytest.approx(1e-5, rel=1e-2)
    assert amplitudes[-0.3e6] < 1e-7


def test_two_tone_reading():
    tones, product, floor = transistor_records.read_two_tone(TIME, record())
    assert tones == pytest.approx((0.2, 0.05), rel=1e-4)
    assert product == pytest.approx(3e-4, rel=1e-3)
    assert floor == pytest.approx(1e-5, rel=1e-2)
    assert transistor_records.floor_margin_db(product, floor) == pytest.approx(29.54, abs=0.1)
    # half the product reads 6 dB closer to the floor
    _, half, _ = transistor_records.read_two_tone(TIME, record(product=1.5e-4))
    assert transistor_records.floor_margin_db(half, floor) == pytest.approx(23.52, abs=0.1)


def test_tones_below_the_lo_fail():
    with pytest.raises(MeasurementError, match="not above the LO"):
        transistor_records.read_two_tone(TIME, record(sign=-1))


def test_short_record_fails():
    short = TIME < 1.5e-6
    with pytest.raises(MeasurementError, match="too short"):
        transistor_records.read_two_tone(TIME[short], record()[short])


def test_no_product_fails():
    with pytest.raises(MeasurementError, match="no product"):
        transistor_records.floor_margin_db(0.0, 1e-5)


def write_log(folder, bench, corner, text):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def test_two_tone_table(tmp_path):
    print("two_tone_table: two corners")
    for corner, iip3 in (("tt", 5.1), ("slow_cold", 3.0)):
        write_log(tmp_path / "pair", "two_tone", corner, f"tone_dbm = -20\ngain_300k_db = 14.2\nfloor_margin_db = 18.5\niip3_dbm = {iip3}\n")
        write_log(tmp_path / "model", "model", corner, f"gm_g1_ms = 6.1\niip3_dbm = {iip3 + 0.4}\n")
    output = tmp_path / "two_tone.csv"
    two_tone_table.main([str(tmp_path / "pair"), str(tmp_path / "model"), "--output", str(output), "--run", "a test"])
    rows = [line for line in output.read_text().splitlines() if not line.startswith("#")]
    assert rows[1:] == ["tt,-20.00,5.100,5.500,0.400,18.5", "slow_cold,-20.00,3.000,3.400,0.400,18.5"]


def test_two_tone_table_missing_or_garbled(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        two_tone_table.figures(tmp_path, "two_tone", "tt", ["iip3_dbm"])
    write_log(tmp_path, "two_tone", "tt", "tone_dbm = -20\niip3_dbm = three\n")
    with pytest.raises(MeasurementError, match="no value of iip3_dbm"):
        two_tone_table.figures(tmp_path, "two_tone", "tt", ["tone_dbm", "iip3_dbm"])
