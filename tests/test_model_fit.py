"""Model fit tests"""

import math

import numpy as np
import pytest

import model_bench
import model_fit
from measure import MeasurementError

STEP = 10e-12
TONES = (915e6, 925e6)
PRODUCTS = (905e6, 935e6)
COUNT = 20000


def two_tone_record(amplitudes, phases, linear, cubic):
    """A real RF two-tone drive and the output of y = linear v + cubic v^3."""
    time = STEP * np.arange(COUNT)
    drive = sum(a * np.cos(2 * np.pi * f * time + p) for a, f, p in zip(amplitudes, TONES, phases))
    return drive, linear * drive + cubic * drive**3


def levels_of(scales, linear, cubic):
    levels = []
    for scale in scales:
        drive, output = two_tone_record((0.03 * scale, 0.02 * scale), (0.4, -1.1), linear, cubic)
        inputs = model_fit.phasors(drive, STEP, TONES)
        outputs = model_fit.phasors(output, STEP, TONES + PRODUCTS)
        levels.append((tuple(inputs), outputs))
    return levels


def test_cubic_fit_recovers_a_known_polynomial():
    # A real cubic a3 v^3 is the envelope term (3/4) a3 |x|^2 x.
    print("fitting a known cubic")
    linear, cubic = model_fit.fit_cubic(levels_of((1, 2, 4), 7e-3, -0.08))
    assert linear == pytest.approx(7e-3, rel=1e-6)
    assert cubic == pytest.approx(0.75 * -0.08, rel=1e-6)
    assert model_fit.cubic_intercept(linear, cubic) == pytest.approx(math.sqrt(4 / 3 * 7e-3 / 0.08), rel=1e-6)


def test_cubic_fit_breaks_when_the_products_are_swapped():
    print("fitting with the two products swapped")
    levels = [(inputs, [outputs[0], outputs[1], outputs[3], outputs[2]]) for inputs, outputs in levels_of((1, 2, 4), 7e-3, -0.08)]
    _, cubic = model_fit.fit_cubic(levels)
    assert abs(cubic - 0.75 * -0.08) > 0.1 * 0.06


def test_measured_intercept_matches_the_cubic():
    print("reading the intercept of one level")
    (low, high), outputs = levels_of((0.5,), 7e-3, -0.08)[0]
    # unequal tones: the product of the mean drive is what the mean of both sides gives to first order
    expected = math.sqrt(4 / 3 * 7e-3 / 0.08)
    assert model_fit.measured_intercept(low, high, outputs) == pytest.approx(expected, rel=0.05)


def test_equal_tone_intercept_is_exact():
    print("reading the intercept of equal tones")
    time = STEP * np.arange(COUNT)
    drive = sum(0.01 * np.cos(2 * np.pi * f * time) for f in TONES)
    output = 7e-3 * drive - 0.08 * drive**3
    low, high = model_fit.phasors(drive, STEP, TONES)
    outputs = model_fit.phasors(output, STEP, TONES + PRODUCTS)
    tone = 7e-3 * 0.01 - 0.75 * 0.08 * 3 * 0.01**3
    assert abs(outputs[2]) == pytest.approx(0.75 * 0.08 * 0.01**3, rel=1e-9)
    assert model_fit.measured_intercept(low, high, outputs) == pytest.approx(0.01 * math.sqrt(tone / (0.75 * 0.08 * 0.01**3)), rel=1e-9)


def test_model_intercept_from_a_known_envelope_cubic():
    # Tones 5.3 and 10.3 MHz above the LO; the product at 300 kHz is g3 A^3 for equal tones.
    print("reading the intercept of a synthetic model record")
    step, linear, cubic, drive = 1e-9, 7e-3, -0.06, model_fit.emf_peak(-30)
    time = step * np.arange(10000)
    x = drive * (np.exp(2j * np.pi * 5.3e6 * time) + np.exp(2j * np.pi * 10.3e6 * time))
    record = linear * x + cubic * np.abs(x) ** 2 * x
    product = model_fit.envelope_amplitude(record, step, 0.3e6)
    assert abs(product) == pytest.approx(abs(cubic) * drive**3, rel=1e-9)
    assert abs(model_fit.envelope_amplitude(record, step, -0.3e6)) < 1e-9 * abs(product)
    tone = model_fit.envelope_amplitude(record, step, 5.3e6)
    assert abs(tone) == pytest.approx(abs(linear * drive + cubic * 3 * drive**3), rel=1e-9)
    expected = model_fit.available_dbm(math.sqrt(linear / abs(cubic)))
    assert model_fit.intercept_dbm(-30, drive, linear, abs(product)) == pytest.approx(expected, abs=1e-6)
    # a tone level read at half its amplitude moves the intercept by 3 dB
    assert model_fit.intercept_dbm(-30, drive / 2, linear, abs(product)) == pytest.approx(expected - 3.0103, abs=1e-3)


def test_available_power_of_the_blocker():
    # -12 dBm available from 100 ohm is 0.225 V peak differential.
    assert model_fit.emf_peak(-12) == pytest.approx(0.2247, rel=1e-3)
    assert model_fit.available_dbm(model_fit.emf_peak(-4.5)) == pytest.approx(-4.5)


def test_single_pole_fit():
    print("fitting a known single pole")
    frequency = np.geomspace(1e4, 2e7, 200)
    response = -1830 / (1 + 1j * frequency / 1.27e6)
    gain, pole, worst = model_fit.fit_single_pole(frequency, response, 3e6)
    assert gain == pytest.approx(1830, rel=1e-6)
    assert pole == pytest.approx(1.27e6, rel=1e-6)
    assert worst < 1e-6


def test_single_pole_fit_refuses_a_rising_response():
    frequency = np.geomspace(1e4, 2e7, 200)
    with pytest.raises(MeasurementError):
        model_fit.fit_single_pole(frequency, 1830 * (1 + 1j * frequency / 1.27e6), 3e6)


def test_record_of_broken_periods_fails():
    with pytest.raises(MeasurementError, match="not a whole number"):
        model_fit.phasors(np.ones(1000), STEP, (915.3e6,))


def test_log_values_are_read():
    text = "rf_amp_v = 2.7673514923e-02\ni_level = 1.4782988835e-01\nq_level = -2.568119782e-02\n"
    values = model_bench.read_log(text, ["rf_amp_v", "i_level", "q_level"], "level")
    assert values["q_level"] == pytest.approx(-2.568119782e-02)


def test_log_with_an_error_fails():
    text = "i_level = 1.0\nerror: the settling ratio 0.92 is not that of the TIA\n"
    with pytest.raises(MeasurementError, match="settling ratio"):
        model_bench.read_log(text, ["i_level"], "level")


def test_log_without_a_value_fails():
    with pytest.raises(MeasurementError, match="no value of q_level"):
        model_bench.read_log("i_level = 1.0\nq_level = nan\n", ["i_level", "q_level"], "level")


def test_garbled_two_tone_record_fails(tmp_path):
    (tmp_path / "two_tone.txt").write_text("0 0.1 0 0.2\n1e-11 0.1 1e-11 zz\n")
    from measure import read_columns

    with pytest.raises(MeasurementError, match="not a row of numbers"):
        read_columns(tmp_path / "two_tone.txt", 2)


def test_missing_two_tone_record_fails(tmp_path):
    from measure import read_columns

    with pytest.raises(MeasurementError, match="missing"):
        read_columns(tmp_path / "two_tone.txt", 2)


def test_coefficients_read_back(tmp_path):
    import model_sweep

    lines = [f"{name} {0.5 + k:.9e}" for k, name in enumerate(model_sweep.NAMES)]
    (tmp_path / "coefficients.txt").write_text("\n".join(lines) + "\n")
    values = model_sweep.read_coefficients(tmp_path / "coefficients.txt")
    assert values["tia_limit_v"] == pytest.approx(0.5 + model_sweep.NAMES.index("tia_limit_v"))


def test_coefficients_missing_or_garbled_fail(tmp_path):
    import model_sweep

    with pytest.raises(MeasurementError, match="missing"):
        model_sweep.read_coefficients(tmp_path / "coefficients.txt")
    (tmp_path / "coefficients.txt").write_text("gm_linear_re 7e-3\ngm_linear_im seven\n")
    with pytest.raises(MeasurementError, match="not a name and a number"):
        model_sweep.read_coefficients(tmp_path / "coefficients.txt")
    (tmp_path / "coefficients.txt").write_text("gm_linear_re 7e-3\n")
    with pytest.raises(MeasurementError, match="holds no gm_linear_im"):
        model_sweep.read_coefficients(tmp_path / "coefficients.txt")


def test_core_impedance_from_projections():
    # A circulating current of 1 mA peak into 86-14j ohm per side gives 2 mA of current difference
    # and twice one side's voltage across both.
    print("reading the core's input impedance")
    side, circulating = complex(86, -14), 1e-3
    voltage, current = 2 * side * circulating, 2 * circulating
    # projections on sin and cos over whole periods, up to a common scale
    areas = (-voltage.imag, voltage.real, 0.0, current)
    assert model_bench.core_impedance(*areas) == pytest.approx(side)
    assert abs(model_bench.core_impedance(*areas)) != pytest.approx(abs(side) / 2)
    # a current read with the wrong sign gives a negative resistance
    assert model_bench.core_impedance(areas[0], areas[1], 0.0, -current).real == pytest.approx(-86)


def test_core_stand_in():
    resistance, capacitance = model_bench.core_stand_in(complex(86, -14))
    assert resistance == pytest.approx(86)
    assert 1 / (2 * math.pi * 920e6 * capacitance) == pytest.approx(14)
    for impedance in (complex(86, 14), complex(-86, -14)):
        with pytest.raises(MeasurementError, match="not a resistance with a series capacitance"):
            model_bench.core_stand_in(impedance)


def test_gain_change_sign_and_size():
    assert model_bench.change_db(0.5, 1.0) == pytest.approx(-6.0206, abs=1e-4)
    assert model_bench.change_db(1.0, 0.5) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(MeasurementError):
        model_bench.change_db(0.0, 1.0)


def test_worst_error_in_both_orders():
    assert model_bench.worst_error((-1.2, -0.3), (-1.4, -0.35)) == pytest.approx(0.2)
    assert model_bench.worst_error((-0.3, -1.2), (-0.35, -1.4)) == pytest.approx(0.2)
    assert model_bench.worst_error((-1.0, -0.1), (-1.05, 0.4)) == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        model_bench.worst_error((), ())
    with pytest.raises(MeasurementError):
        model_bench.worst_error((-1.0,), (-1.0, -0.2))


COEFFICIENTS = {
    "gm_linear_re": 6.0e-3, "gm_linear_im": -0.5e-3, "gm_cubic_re": -3e-3, "gm_cubic_im": 2e-4, "gm_limit_v": 1.0,
    "core_loss_re": 0.85, "core_loss_im": 0.05, "core_even": 0.0, "core_odd": 0.0, "core_offset_hz": 5e6,
    "tia_gain_ohm": 1950, "tia_pole_hz": 1.05e6, "tia_limit_v": 5.0,
}


def test_model_core_terms_act_by_side(tmp_path):
    print("running the model with a blocker on each side")
    model = model_bench.Model(tmp_path)
    wanted, blocker = model_fit.emf_peak(-40), model_fit.emf_peak(-15)
    plain = {side: model_bench.blocker_change(model, COEFFICIENTS, wanted, blocker, offset) for side, offset in model_bench.SIDES.items()}
    assert plain["above"] == pytest.approx(plain["below"], abs=1e-3)
    # an odd term costs gain above the LO and gives it back below
    odd = dict(COEFFICIENTS, core_odd=-0.02 / abs(6e-3 * blocker) ** 2)
    sided = {side: model_bench.blocker_change(model, odd, wanted, blocker, offset) for side, offset in model_bench.SIDES.items()}
    assert sided["above"] < plain["above"] - 0.1
    assert sided["below"] > plain["below"] + 0.1


def test_core_fit_recovers_known_terms(tmp_path):
    print("fitting the core's blocker terms to a model with known ones")
    model = model_bench.Model(tmp_path)
    wanted, blocker = model_fit.emf_peak(-40), model_fit.emf_peak(-15)
    scale = 1 / abs(6e-3 * blocker) ** 2
    known = dict(COEFFICIENTS, core_even=-0.03 * scale, core_odd=-0.02 * scale)
    targets = {side: model_bench.blocker_change(model, known, wanted, blocker, offset) for side, offset in model_bench.SIDES.items()}
    even, odd = model_bench.fit_core(model, COEFFICIENTS, wanted, blocker, targets)
    assert even == pytest.approx(known["core_even"], rel=0.02)
    assert odd == pytest.approx(known["core_odd"], rel=0.02)
