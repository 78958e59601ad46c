import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoatwin import linearity  # noqa: E402
from hoatwin.linearity import MeasurementError  # noqa: E402

CASES = ROOT / "tests" / "cases"
MAX_STEP = 4e-12

F1 = 2.435e9
F2 = 2.445e9
TWO_TONE_START = 10e-9
TWO_TONE_WINDOW = 200e-9


def transient_time(stop, seed=11):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 3.9e-12, int(stop / 1e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[: np.searchsorted(time, stop) + 1]


def emf_amplitude(offered_dbm):
    return math.sqrt(8 * 50 * 10 ** ((offered_dbm - 30) / 10))


def out_amplitude(delivered_dbm):
    return math.sqrt(2 * 50 * 10 ** ((delivered_dbm - 30) / 10))


def tone(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def two_tone(time, emf, out, window=TWO_TONE_WINDOW):
    return linearity.two_tone(time, emf, out, F1, F2, TWO_TONE_START, window, MAX_STEP)


# wave reader

def test_reader_gives_columns():
    data = linearity.read_waves(CASES / "linearity_waves.txt", ("v(emf)", "v(rfout)"))
    assert set(data) == {"time", "v(emf)", "v(rfout)"}
    assert data["time"] == pytest.approx([0.0, 4e-12, 8e-12], abs=1e-24)
    assert data["v(emf)"] == pytest.approx([0.0, 1.25e-3, 2.5e-3], abs=1e-15)
    assert data["v(rfout)"] == pytest.approx([0.0, -37.5e-3, -75e-3], abs=1e-15)


def test_reader_missing_file_fails():
    path = CASES / "linearity_absent.txt"
    assert not path.exists()
    with pytest.raises(MeasurementError, match="missing"):
        linearity.read_waves(path, ("v(emf)",))


@pytest.mark.parametrize("case, message", [
    ("linearity_garbled.txt", "line 3 is not numeric"),
    ("linearity_no_column.txt", r"no column v\(rfout\)"),
    ("linearity_short_line.txt", "line 4 has 2 fields"),
    ("linearity_nan.txt", "line 3 holds a value that is not finite"),
    ("linearity_time_back.txt", "line 4: time does not increase"),
    ("linearity_twice.txt", r"v\(emf\) more than once"),
    ("linearity_no_time.txt", "does not start with a time column"),
    ("tones_empty/tones.txt", "empty"),
    ("tones_header_only/tones.txt", "fewer than two"),
])
def test_reader_bad_case_fails(case, message):
    with pytest.raises(MeasurementError, match=message):
        linearity.read_waves(CASES / case, ("v(emf)", "v(rfout)"))


# phasors

def test_phasors_of_known_tones():
    time = transient_time(140e-9)
    value = 0.05 + tone(time, 0.3, 2.44e9, 0.7) + 0.1 * np.sin(2 * np.pi * 5.25e9 * time)
    low, high = linearity.phasors(time, value, (2.44e9, 5.25e9), 30e-9, 100e-9, MAX_STEP)
    assert abs(low) == pytest.approx(0.3, rel=1e-6)
    assert cmath.phase(low) == pytest.approx(0.7, abs=1e-6)
    assert abs(high) == pytest.approx(0.1, rel=1e-6)
    assert cmath.phase(high) == pytest.approx(-math.pi / 2, abs=1e-6)


def test_phasors_need_whole_periods():
    time = transient_time(140e-9)
    value = tone(time, 0.3, 2.44e9)
    with pytest.raises(MeasurementError, match="periods of 2.44 GHz"):
        linearity.phasors(time, value, (2.44e9,), 30e-9, 100.05e-9, MAX_STEP)


@pytest.mark.parametrize("where, fails", [(5e-9, False), (60e-9, True), (129.999e-9, True)])
def test_phasors_limit_steps_in_the_window(where, fails):
    time = transient_time(140e-9)
    cut = np.searchsorted(time, where)
    time = np.concatenate((time[:cut], time[cut:] + 4.5e-12))
    value = tone(time, 0.3, 2.44e9)
    if fails:
        with pytest.raises(MeasurementError, match="ps limit"):
            linearity.phasors(time, value, (2.44e9,), 30e-9, 100e-9, MAX_STEP)
    else:
        phasor = linearity.phasors(time, value, (2.44e9,), 30e-9, 100e-9, MAX_STEP)[0]
        assert abs(phasor) == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("first, stop", [(0.0, 125e-9), (31e-9, 140e-9)], ids=["stops_early", "starts_late"])
def test_phasors_need_the_whole_window(first, stop):
    time = transient_time(stop)
    time = time[time >= first]
    value = tone(time, 0.3, 2.44e9)
    with pytest.raises(MeasurementError, match="short of the window"):
        linearity.phasors(time, value, (2.44e9,), 30e-9, 100e-9, MAX_STEP)


# two tones

@pytest.mark.parametrize("a3", [-1500.0, 1500.0], ids=["compressive", "expansive"])
def test_cubic_stage_iip3(a3):
    # matched 50 ohm input, output source behind 50 ohm into the 50 ohm load
    a1 = 8.0
    intercept = math.sqrt(4 / 3 * abs(a1 / a3))
    expected = 10 * math.log10(intercept ** 2 / (2 * 50)) + 30

    time = transient_time(212e-9)
    drive = expected - 30
    emf = tone(time, emf_amplitude(drive), F1) + tone(time, emf_amplitude(drive), F2, 1.1)
    stage_input = emf / 2
    out = (a1 * stage_input + a3 * stage_input ** 3) / 2

    result = two_tone(time, emf, out)
    assert result.offered_dbm == pytest.approx((drive, drive), abs=1e-4)
    assert result.fundamental_dbm == pytest.approx((drive + 20 * math.log10(a1 / 2),) * 2, abs=0.05)
    assert result.im3_dbm[0] == pytest.approx(result.im3_dbm[1], abs=1e-3)
    assert result.fundamental_dbm[0] - result.im3_dbm[0] == pytest.approx(60, abs=0.1)
    assert result.iip3_dbm == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("im3", [(-80.0, -70.0), (-70.0, -80.0)], ids=["upper_stronger", "lower_stronger"])
def test_iip3_takes_the_stronger_product(im3):
    time = transient_time(212e-9)
    emf = tone(time, emf_amplitude(-40.0), F1) + tone(time, emf_amplitude(-40.0), F2)
    out = (tone(time, out_amplitude(-20.0), F1, 0.3) + tone(time, out_amplitude(-22.0), F2, -1.2)
           + tone(time, out_amplitude(im3[0]), 2 * F1 - F2, 2.0)
           + tone(time, out_amplitude(im3[1]), 2 * F2 - F1, -0.4))

    result = two_tone(time, emf, out)
    assert result.offered_dbm == pytest.approx((-40.0, -40.0), abs=1e-4)
    assert result.fundamental_dbm == pytest.approx((-20.0, -22.0), abs=1e-4)
    assert result.im3_dbm == pytest.approx(im3, abs=1e-3)
    assert result.iip3_dbm == pytest.approx(-40.0 + (-21.0 + 70.0) / 2, abs=1e-3)


def test_unequal_tones_fail():
    time = transient_time(212e-9)
    emf = tone(time, emf_amplitude(-40.0), F1) + tone(time, emf_amplitude(-40.2), F2)
    out = 5 * emf - 2000 * emf ** 3
    with pytest.raises(MeasurementError, match="not equal"):
        two_tone(time, emf, out)


def test_product_over_its_fundamental_fails():
    time = transient_time(212e-9)
    emf = tone(time, emf_amplitude(-40.0), F1) + tone(time, emf_amplitude(-40.0), F2)
    out = (tone(time, out_amplitude(-20.0), F1) + tone(time, out_amplitude(-30.0), F2)
           + tone(time, out_amplitude(-60.0), 2 * F1 - F2) + tone(time, out_amplitude(-25.0), 2 * F2 - F1))
    with pytest.raises(MeasurementError, match="not below"):
        two_tone(time, emf, out)


def test_dead_output_fails():
    time = transient_time(212e-9)
    emf = tone(time, emf_amplitude(-40.0), F1) + tone(time, emf_amplitude(-40.0), F2)
    with pytest.raises(MeasurementError, match="no power"):
        two_tone(time, emf, np.zeros_like(time))


def test_two_tone_window_must_hold_the_spacing():
    # 100 ns holds 243.5 periods of 2.435 GHz
    time = transient_time(212e-9)
    emf = tone(time, emf_amplitude(-40.0), F1) + tone(time, emf_amplitude(-40.0), F2)
    with pytest.raises(MeasurementError, match="periods"):
        two_tone(time, emf, 3 * emf, window=100e-9)


# tone gain

@pytest.mark.parametrize("gain", [14.0, -3.0], ids=["gain", "loss"])
def test_tone_gain(gain):
    time = transient_time(140e-9)
    emf = tone(time, emf_amplitude(-30.0), 5.25e9) + tone(time, emf_amplitude(-30.0), 2.44e9)
    out = tone(time, out_amplitude(-30.0 + gain), 5.25e9, 2.5) + tone(time, out_amplitude(-10.0), 2.44e9)
    measured = linearity.tone_gain(time, emf, out, 5.25e9, 30e-9, 100e-9, MAX_STEP)
    assert measured == pytest.approx(gain, abs=1e-3)


def test_tone_gain_without_source_fails():
    time = transient_time(140e-9)
    out = tone(time, out_amplitude(-20.0), 5.25e9)
    with pytest.raises(MeasurementError, match="no power"):
        linearity.tone_gain(time, np.zeros_like(time), out, 5.25e9, 30e-9, 100e-9, MAX_STEP)


# cross compression

SWEEP = np.arange(-30.0, 0.1, 5.0)
REFERENCE = 18.0


def test_falling_gain_compresses():
    gain = REFERENCE - 0.08 * (SWEEP + 30)
    assert linearity.cross_compression(SWEEP, gain, REFERENCE) == pytest.approx((-17.5, -1, 0), abs=1e-9)


def test_rising_gain_expands():
    gain = REFERENCE + 0.06 * (SWEEP + 30)
    assert linearity.cross_compression(SWEEP, gain, REFERENCE) == pytest.approx((-30 + 1 / 0.06, 1, 0), abs=1e-9)


def test_step_size_is_used():
    gain = REFERENCE - 0.2 * (SWEEP + 30)
    assert linearity.cross_compression(SWEEP, gain, REFERENCE, step_db=3.0) == pytest.approx((-15.0, -1, 0), abs=1e-9)


@pytest.mark.parametrize("top, direction", [(0.4, 1), (-0.4, -1), (0.0, 0)])
def test_flat_gain_is_a_bound(top, direction):
    gain = REFERENCE + np.array([0.0, 0.1, -0.2, 0.3, -0.5, 0.2, top])
    assert linearity.cross_compression(SWEEP, gain, REFERENCE, top_dbm=0.0) == (0.0, direction, 1)


def test_first_crossing_counts():
    gain = REFERENCE + np.array([0.0, -0.5, -1.5, -0.5, -2.5, 0.0, 0.0])
    assert linearity.cross_compression(SWEEP, gain, REFERENCE) == pytest.approx((-22.5, -1, 0), abs=1e-9)


def test_first_crossing_counts_whichever_way():
    gain = REFERENCE + np.array([0.0, 0.2, 1.4, 0.2, -3.0, -6.0, -9.0])
    assert linearity.cross_compression(SWEEP, gain, REFERENCE) == pytest.approx((-25 + 5 * 0.8 / 1.2, 1, 0), abs=1e-9)


def test_crossing_through_zero_interpolates_signed():
    gain = REFERENCE + np.array([0.0, 0.5, -1.5, -2.0, -3.0, -4.0, -5.0])
    assert linearity.cross_compression(SWEEP, gain, REFERENCE) == pytest.approx((-21.25, -1, 0), abs=1e-9)


@pytest.mark.parametrize("power, gain, message", [
    ([-30.0, -20.0, -25.0, 0.0], [18.0, 17.8, 17.9, 16.0], "do not rise"),
    ([-30.0, -20.0, -20.0, 0.0], [18.0, 17.8, 17.9, 16.0], "do not rise"),
    ([-30.0], [18.0], "fewer than two"),
    ([-30.0, -20.0, 0.0], [18.0, 17.8], "3 blocker powers against 2 gains"),
    ([-30.0, -20.0, 0.0], [18.0, float("nan"), 16.0], "not finite"),
    ([-30.0, -20.0, -10.0], [18.0, 17.8, 17.9], "not at its top"),
    ([-30.0, -20.0, 0.0], [16.5, 17.8, 17.9], "already moves"),
])
def test_bad_sweep_fails(power, gain, message):
    with pytest.raises(MeasurementError, match=message):
        linearity.cross_compression(power, gain, REFERENCE, top_dbm=0.0)


# sweep held to the level where the model follows

def test_crossing_above_the_valid_level_is_a_bound_there():
    gain = REFERENCE - 0.08 * (SWEEP + 30)
    result = linearity.cross_compression(SWEEP, gain, REFERENCE, top_dbm=0.0, valid_dbm=-20.0)
    assert result == pytest.approx((-20.0, -1, 1), abs=1e-9)


def test_crossing_below_the_valid_level_is_read():
    gain = REFERENCE - 0.08 * (SWEEP + 30)
    result = linearity.cross_compression(SWEEP, gain, REFERENCE, top_dbm=0.0, valid_dbm=-10.0)
    assert result == pytest.approx((-17.5, -1, 0), abs=1e-9)


def test_a_collapse_past_the_valid_level_is_left_out():
    gain = REFERENCE + np.array([0.0, 0.1, 0.3, -0.4, -20.0, -30.0, -30.0])
    result = linearity.cross_compression(SWEEP, gain, REFERENCE, top_dbm=0.0, valid_dbm=-15.0)
    assert result == pytest.approx((-15.0, -1, 1), abs=1e-9)


def test_a_model_valid_nowhere_gives_the_lowest_point():
    gain = REFERENCE + 0.06 * (SWEEP + 30)
    result = linearity.cross_compression(SWEEP, gain, REFERENCE, top_dbm=0.0, valid_dbm=-40.0)
    assert result == (-30.0, 0, 1)


@pytest.mark.parametrize("errors, held", [
    ([0.1, 0.2, 0.3], -10.0),
    ([0.1, 0.6, 0.2], -20.0),
    ([0.6, 0.1, 0.1], None),
    ([0.3, 0.2, 0.6], -15.0),
    ([0.5, 0.5, 0.5], -10.0),
])
def test_valid_level_stops_at_the_first_miss(errors, held):
    assert linearity.valid_level([-20.0, -15.0, -10.0], errors, 0.5) == held


@pytest.mark.parametrize("levels, errors, message", [
    ([-20.0, -15.0], [0.1, 0.2, 0.3], "2 levels against 3 errors"),
    ([-20.0, -15.0, -10.0], [0.1, float("nan"), 0.3], "not finite"),
    ([-20.0, -10.0, -15.0], [0.1, 0.2, 0.3], "do not rise"),
    ([-20.0, -15.0, -10.0], [0.1, -0.2, 0.3], "not a magnitude"),
    ([], [], "0 levels"),
])
def test_bad_valid_level_input_fails(levels, errors, message):
    with pytest.raises(MeasurementError, match=message):
        linearity.valid_level(levels, errors, 0.5)


# hann window and gain course

def probe_and_blocker(time, gain_db, blocker_dbm=-10.0):
    """2.44 GHz probe at -40 dBm whose gain follows gain_db(time), beside a 5.25 GHz blocker."""
    emf = tone(time, emf_amplitude(-40.0), 2.44e9) + tone(time, emf_amplitude(blocker_dbm), 5.25e9, 0.3)
    probe = out_amplitude(-40.0 + 18.0) * 10 ** ((gain_db(time) - 18.0) / 20)
    out = probe * np.cos(2 * np.pi * 2.44e9 * time + 1.1) + tone(time, out_amplitude(blocker_dbm + 13.0), 5.25e9, 2.0)
    return emf, out


def test_hann_window_holds_off_a_blocker_off_the_period_grid():
    time = transient_time(70e-9)
    emf, out = probe_and_blocker(time, lambda t: 18.0 + 0 * t)
    window = 61 / 2.44e9
    hann = linearity.tone_gain(time, emf, out, 2.44e9, 40e-9, window, MAX_STEP, "hann")
    rect = linearity.tone_gain(time, emf, out, 2.44e9, 40e-9, window, MAX_STEP)
    assert hann == pytest.approx(18.0, abs=0.003)
    assert abs(rect - 18.0) > 10 * abs(hann - 18.0)


def test_unknown_taper_fails():
    time = transient_time(70e-9)
    emf, out = probe_and_blocker(time, lambda t: 18.0 + 0 * t)
    with pytest.raises(MeasurementError, match="no taper named kaiser"):
        linearity.tone_gain(time, emf, out, 2.44e9, 40e-9, 61 / 2.44e9, MAX_STEP, "kaiser")


def test_course_follows_a_settling_gain():
    time = transient_time(70e-9)
    emf, out = probe_and_blocker(time, lambda t: 18.0 - 0.5 * (1 - np.exp(-t / 10e-9)))
    centres = np.array([15e-9, 30e-9, 55e-9])
    course = linearity.gain_course(time, emf, out, 2.44e9, centres, 20, MAX_STEP)
    assert course == pytest.approx(18.0 - 0.5 * (1 - np.exp(-centres / 10e-9)), abs=0.01)
    assert course[0] > course[1] > course[2]


@pytest.mark.parametrize("periods, centres, message", [
    (20.5, [30e-9], "not a whole number"),
    (20, [], "no window centres"),
    (20, [66e-9], "short of the window"),
])
def test_bad_course_fails(periods, centres, message):
    time = transient_time(70e-9)
    emf, out = probe_and_blocker(time, lambda t: 18.0 + 0 * t)
    with pytest.raises(MeasurementError, match=message):
        linearity.gain_course(time, emf, out, 2.44e9, centres, periods, MAX_STEP)


# model against transistors

@pytest.mark.parametrize("model, transistor, error", [
    (8.0, 10.0, 2.0), (12.0, 10.0, 2.0), (10.0, 11.5, 1.5), (13.3, 13.3, 0.0),
])
def test_s21_error_is_a_magnitude(model, transistor, error):
    assert linearity.s21_error_db(model, transistor) == pytest.approx(error, abs=1e-12)


def test_s21_error_over_one_db_exceeds_the_row():
    assert linearity.s21_error_db(10.0, 11.5) > 1.0
    assert linearity.s21_error_db(11.5, 10.0) > 1.0


def test_s21_error_of_nan_fails():
    with pytest.raises(MeasurementError, match="not finite"):
        linearity.s21_error_db(float("nan"), 10.0)
