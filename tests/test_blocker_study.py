import math

import pytest

import blocker_study
from measure import MeasurementError

SETTLED = complex(0.042, 0.004)
RATIO = 0.5


def windows(settled=SETTLED, ratio=RATIO, start=0.6):
    """Window means closing on `settled` as a geometric series, as the TIA's settling gives."""
    means = [settled * (1 - start * ratio ** k) for k in range(3)]
    return {"i_out_a": means[0].real, "i_out_b": means[1].real, "i_out_c": means[2].real,
            "q_out_a": means[0].imag, "q_out_b": means[1].imag, "q_out_c": means[2].imag}


def test_settled_level_is_recovered():
    assert blocker_study.settled_level(windows(), "case") == pytest.approx(abs(SETTLED), rel=1e-9)


def test_a_level_twice_as_large_reads_6_db_more():
    change = 20 * math.log10(blocker_study.settled_level(windows(2 * SETTLED), "large") / blocker_study.settled_level(windows(), "small"))
    assert change == pytest.approx(6.02, abs=0.01)


def test_swapped_channels_keep_the_magnitude():
    swapped = complex(SETTLED.imag, SETTLED.real)
    assert blocker_study.settled_level(windows(swapped), "swapped") == pytest.approx(abs(SETTLED), rel=1e-9)


def test_a_ratio_outside_the_tia_range_fails():
    with pytest.raises(MeasurementError, match="settling ratio"):
        blocker_study.settled_level(windows(ratio=0.95), "slow")


def test_a_missing_window_fails():
    values = windows()
    del values["q_out_b"]
    with pytest.raises(MeasurementError, match="q_out_b"):
        blocker_study.settled_level(values, "short")


def test_still_outputs_fail():
    values = windows(start=0.0)
    with pytest.raises(MeasurementError, match="did not move"):
        blocker_study.settled_level(values, "still")


def test_a_garbled_log_gives_no_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("i_out_a = 0.1x\ni_out_b 0.2\nrf_blocker_mv = 230.5\n")
    assert blocker_study.read_values(log) == {"rf_blocker_mv": 230.5}
    with pytest.raises(MeasurementError, match="i_out_a"):
        blocker_study.settled_level(blocker_study.read_values(log), "garbled")


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        blocker_study.read_values(tmp_path / "run.log")


def test_measure_lines_are_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("i_out_a             =  2.975228e-02 from=  6.000000e-07 to=  8.000195e-07\n"
                   "q_out_c             =  -2.846822e-03 from=  8.000000e-07 to=  1.000000e-06\n")
    assert blocker_study.read_values(log) == {"i_out_a": 2.975228e-02, "q_out_c": -2.846822e-03}
