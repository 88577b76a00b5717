from pathlib import Path

from litvane import measure

import numpy as np
import pytest

from litvane.measure import (
    MeasurementError,
    echo_suppression_db,
    fundamental_amplitude,
    gain_steps_db,
    harmonics_dbc,
    load_wrdata,
    resample,
    sndr_db,
    symbol_fit,
    symbol_sndr_db,
    thd_dbc,
    worst_sndr,
    worst_step_error_db,
)

CASES = Path(__file__).parent / "cases"
TONE = 15.625e6


def jittered_tone(amplitudes, periods=12, steps=400, offset=0.0, seed=7):
    """Sum of sines {harmonic: peak volts} at TONE on a jittered time grid."""
    rng = np.random.default_rng(seed)
    step = 1.0 / (TONE * steps)
    count = periods * steps
    t = (np.arange(count) + rng.uniform(-0.4, 0.4, count)) * step
    t[0] = 0.0
    v = offset + sum(peak * np.sin(2 * np.pi * k * TONE * t + 0.3 * k)
                     for k, peak in amplitudes.items())
    return t, v


def dbc(level):
    return 10 ** (level / 20)


# Known tones

def test_third_harmonic_of_known_tone():
    t, v = jittered_tone({1: 1.0, 3: 0.01})
    levels = harmonics_dbc(t, v, TONE)
    assert sorted(levels) == list(range(2, 10))
    assert levels[3] == pytest.approx(-40.0, abs=0.05)
    assert max(levels[k] for k in levels if k != 3) < -80.0
    assert thd_dbc(t, v, TONE) == pytest.approx(-40.0, abs=0.05)


def test_thd_adds_harmonic_powers():
    t, v = jittered_tone({1: 1.0, 2: dbc(-50.0), 3: dbc(-45.0)})
    levels = harmonics_dbc(t, v, TONE)
    assert levels[2] == pytest.approx(-50.0, abs=0.05)
    assert levels[3] == pytest.approx(-45.0, abs=0.05)
    expected = 10 * np.log10(10 ** -5 + 10 ** -4.5)
    assert thd_dbc(t, v, TONE) == pytest.approx(expected, abs=0.05)


def test_fundamental_amplitude_ignores_offset_and_phase():
    t, v = jittered_tone({1: 0.7}, offset=0.2)
    assert fundamental_amplitude(t, v, TONE) == pytest.approx(0.7, rel=1e-3)


def test_fewer_periods_and_harmonics():
    t, v = jittered_tone({1: 1.0, 2: dbc(-60.0)})
    levels = harmonics_dbc(t, v, TONE, periods=5, count=3)
    assert sorted(levels) == [2, 3]
    assert levels[2] == pytest.approx(-60.0, abs=0.05)


def test_one_period_after_settling():
    # The THD benches settle three periods and measure the fourth at a 0.2 ns step (320 points a period).
    t, v = jittered_tone({1: 1.0, 3: dbc(-42.0), 5: dbc(-52.0)}, periods=4, steps=320)
    levels = harmonics_dbc(t, v, TONE, periods=1)
    assert levels[3] == pytest.approx(-42.0, abs=0.05)
    assert levels[5] == pytest.approx(-52.0, abs=0.05)
    expected = 10 * np.log10(10 ** -4.2 + 10 ** -5.2)
    assert thd_dbc(t, v, TONE, periods=1) == pytest.approx(expected, abs=0.05)
    assert thd_dbc(t, -v, TONE, periods=1) == pytest.approx(expected, abs=0.05)
    assert fundamental_amplitude(t, 2 * v, TONE, periods=1) == pytest.approx(2.0, rel=1e-3)


# Swapped polarity

def test_inverted_tone_keeps_thd():
    t, v = jittered_tone({1: 1.0, 2: dbc(-50.0), 3: dbc(-45.0)})
    assert thd_dbc(t, -v, TONE) == pytest.approx(thd_dbc(t, v, TONE), abs=1e-9)


def test_sndr_shows_swapped_sign():
    ideal = np.sin(np.linspace(0.0, 20.0, 500))
    assert sndr_db(ideal, -ideal) == pytest.approx(-6.0206, abs=1e-3)
    assert sndr_db(ideal, 1.01 * ideal) == pytest.approx(40.0, abs=1e-9)


def test_echo_suppression_sign():
    echo = np.cos(np.linspace(0.0, 30.0, 400))
    assert echo_suppression_db(echo, 2 * echo) == pytest.approx(-6.0206, abs=1e-3)
    assert echo_suppression_db(echo, 0.1 * echo) == pytest.approx(20.0, abs=1e-9)


# Gain steps

def test_gain_steps():
    steps = gain_steps_db({-6: -5.9, 0: 0.1, 6: 6.0, 12: 11.6})
    assert steps == pytest.approx({"step_m6_0": 6.0, "step_0_6": 5.9, "step_6_12": 5.6})


@pytest.mark.parametrize("steps, expected", [
    ({"step_m6_0": 7.0, "step_0_6": 6.5, "step_6_12": 5.8}, ("step_m6_0", 1.0)),
    ({"step_m6_0": 6.2, "step_0_6": 6.5, "step_6_12": 4.5}, ("step_6_12", -1.5)),
    ({"step_m6_0": 6.8, "step_0_6": 4.9, "step_6_12": 6.3}, ("step_0_6", -1.1)),
    ({"step_m6_0": 4.9, "step_0_6": 6.3, "step_6_12": 6.8}, ("step_m6_0", -1.1)),
    ({"step_m6_0": 6.3, "step_0_6": 6.0, "step_6_12": 7.2}, ("step_6_12", 1.2)),
])
def test_worst_step_in_either_order(steps, expected):
    name, error = worst_step_error_db(steps)
    assert name == expected[0]
    assert error == pytest.approx(expected[1])


def test_worst_step_tie_goes_to_first():
    steps = {"step_m6_0": 6.0, "step_0_6": 6.5, "step_6_12": 5.5}
    assert worst_step_error_db(steps) == ("step_0_6", 0.5)


def test_worst_step_nominal():
    steps = {"step_m6_0": 6.0, "step_0_6": 6.5, "step_6_12": 5.5}
    assert worst_step_error_db(steps, nominal=5.0) == ("step_0_6", 1.5)


def test_missing_gain_code_fails():
    with pytest.raises(MeasurementError, match="missing"):
        gain_steps_db({-6: -6.0, 0: 0.0, 12: 12.0})


def test_gain_not_finite_fails():
    with pytest.raises(MeasurementError):
        gain_steps_db({-6: -6.0, 0: 0.0, 6: float("nan"), 12: 12.0})


def test_missing_step_fails():
    with pytest.raises(MeasurementError):
        worst_step_error_db({"step_m6_0": 6.0, "step_0_6": 6.0})


# wrdata records

def test_load_wrdata_keeps_names():
    record = load_wrdata(CASES / "wrdata_good.txt")
    assert list(record) == ["time", "v(in)", "v(out)"]
    assert all(column.size == 59 for column in record.values())
    assert np.all(np.diff(record["time"]) > 0)
    assert record["time"][-1] == pytest.approx(40e-9)
    assert record["v(in)"][-1] == pytest.approx(-0.707106781)


def test_resample_wrdata_record():
    record = load_wrdata(CASES / "wrdata_good.txt")
    samples = resample(record["time"], record["v(in)"], 2e-9, 34e-9, 32)
    expected = np.sin(2 * np.pi * TONE * (2e-9 + 1e-9 * np.arange(32)))
    assert samples == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("name, message", [
    ("no_such_file.txt", "no such file"),
    ("wrdata_empty.txt", "empty"),
    ("wrdata_names_only.txt", "no data rows"),
    ("wrdata_no_names.txt", "wr_vecnames"),
    ("wrdata_complex.txt", "appears twice"),
    ("wrdata_ragged.txt", ":5: 2 fields"),
    ("wrdata_text.txt", ":5: field"),
    ("wrdata_nan.txt", ":5: v\\(out\\) is nan"),
])
def test_bad_wrdata_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        load_wrdata(CASES / name)


# Resampling

def test_resample_excludes_endpoint():
    t = np.array([0.0, 0.3, 1.1, 2.0, 4.0])
    samples = resample(t, 3.0 * t - 1.0, 1.0, 3.0, 4)
    assert samples == pytest.approx([2.0, 3.5, 5.0, 6.5])


def test_resample_outside_record_fails():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasurementError, match="not inside"):
        resample(t, t, 0.5, 1.5, 8)
    with pytest.raises(MeasurementError, match="not inside"):
        resample(t, t, -0.1, 0.5, 8)


def test_resample_unordered_time_fails():
    t = np.array([0.0, 1.0, 0.5, 2.0])
    with pytest.raises(MeasurementError, match="increasing"):
        resample(t, t, 0.0, 1.0, 4)


# Degenerate input

def test_record_shorter_than_window_fails():
    t, v = jittered_tone({1: 1.0}, periods=6)
    with pytest.raises(MeasurementError, match="window"):
        thd_dbc(t, v, TONE)
    with pytest.raises(MeasurementError, match="window"):
        fundamental_amplitude(t, v, TONE)


def test_harmonic_past_nyquist_fails():
    t, v = jittered_tone({1: 1.0})
    with pytest.raises(MeasurementError, match="Nyquist"):
        harmonics_dbc(t, v, TONE, count=40)


def test_sparse_record_fails():
    t, v = jittered_tone({1: 1.0}, steps=12)
    with pytest.raises(MeasurementError, match="transient step"):
        thd_dbc(t, v, TONE)


def test_missing_fundamental_fails():
    t, _ = jittered_tone({1: 1.0})
    with pytest.raises(MeasurementError, match="no fundamental"):
        thd_dbc(t, np.full_like(t, 0.5), TONE)
    with pytest.raises(MeasurementError, match="no fundamental"):
        fundamental_amplitude(t, np.zeros_like(t), TONE)


@pytest.mark.parametrize("call", [
    lambda: resample(np.arange(5.0), np.arange(4.0), 0.0, 3.0, 8),
    lambda: thd_dbc(np.arange(5.0), np.arange(4.0), 1.0),
    lambda: sndr_db(np.ones(5), np.ones(4)),
    lambda: echo_suppression_db(np.ones(5), np.ones(4)),
])
def test_mismatched_lengths_fail(call):
    with pytest.raises(MeasurementError, match="samples"):
        call()


@pytest.mark.parametrize("call, message", [
    (lambda: sndr_db([], []), "empty"),
    (lambda: sndr_db(np.zeros(8), np.ones(8)), "all zero"),
    (lambda: sndr_db(np.ones(8), np.ones(8)), "exactly"),
    (lambda: echo_suppression_db([], []), "empty"),
    (lambda: echo_suppression_db(np.zeros(8), np.ones(8)), "echo record is all zero"),
    (lambda: echo_suppression_db(np.ones(8), np.zeros(8)), "residual record is all zero"),
])
def test_degenerate_ratios_fail(call, message):
    with pytest.raises(MeasurementError, match=message):
        call()


# PAM-5 symbol records

def pam5_record(count=20000, noise_rms=0.01, delay=0):
    """0.5 s[n] + 0.2 s[n-1], delay symbols late, plus seeded white noise."""
    symbols = np.random.default_rng(3).integers(-2, 3, size=count).astype(float)
    clean = 0.5 * symbols + 0.2 * np.concatenate(([0.0], symbols[:-1]))
    clean = np.concatenate((np.zeros(delay), clean[:count - delay]))
    noise = noise_rms * np.random.default_rng(4).standard_normal(count)
    return symbols, clean + noise


def test_symbol_sndr_of_known_record():
    symbols, samples = pam5_record()
    expected = 10 * np.log10((0.5 ** 2 + 0.2 ** 2) * 2.0 / 0.01 ** 2)
    assert symbol_sndr_db(samples, symbols) == pytest.approx(expected, abs=0.1)


def test_symbol_sndr_sees_twice_the_noise_power():
    symbols, samples = pam5_record()
    _, noisier = pam5_record(noise_rms=0.01 * np.sqrt(2))
    difference = symbol_sndr_db(samples, symbols) - symbol_sndr_db(noisier, symbols)
    assert difference == pytest.approx(3.01, abs=0.05)


def test_symbol_sndr_ignores_offset_and_finds_late_cursor():
    symbols, samples = pam5_record()
    _, late = pam5_record(delay=2)
    reference = symbol_sndr_db(samples, symbols)
    assert symbol_sndr_db(samples + 0.3, symbols) == pytest.approx(reference, abs=1e-9)
    assert symbol_sndr_db(late, symbols) == pytest.approx(reference, abs=0.1)


def test_symbol_fit_taps():
    symbols, samples = pam5_record(noise_rms=0.0)
    taps, signal, error = symbol_fit(samples, symbols, pre=1, post=2)
    assert taps == pytest.approx([0.0, 0.5, 0.2, 0.0], abs=1e-12)
    assert signal.size == error.size == symbols.size - 3
    assert np.max(np.abs(error)) < 1e-12


def test_symbol_sndr_refuses_inverted_output():
    symbols, samples = pam5_record()
    with pytest.raises(MeasurementError, match="inverted"):
        symbol_sndr_db(-samples, symbols)


@pytest.mark.parametrize("samples, symbols, message", [
    (None, np.ones(200), "one-dimensional"),
    ([], [], "empty"),
    (np.full(200, np.nan), np.ones(200), "nan"),
    (np.ones(200), np.ones(199), "samples"),
    (np.ones(60), np.arange(60.0), "need at least"),
    (np.ones(200), np.ones(200), "do not vary"),
])
def test_bad_symbol_record_fails(samples, symbols, message):
    with pytest.raises(MeasurementError, match=message):
        symbol_sndr_db(samples, symbols)


def test_symbol_sndr_refuses_record_without_signal():
    symbols, _ = pam5_record()
    with pytest.raises(MeasurementError, match="nothing linear"):
        symbol_sndr_db(np.full(symbols.size, 0.4), symbols)


@pytest.mark.parametrize("sndrs, expected", [
    ({"tt": 41.0, "ss_hot": 36.5}, ("ss_hot", 36.5)),
    ({"ss_hot": 36.5, "tt": 41.0}, ("ss_hot", 36.5)),
    ({"ff_cold": 38.0, "tt": 41.0, "ss_cold": 39.0}, ("ff_cold", 38.0)),
])
def test_worst_sndr_in_either_order(sndrs, expected):
    assert worst_sndr(sndrs) == expected


@pytest.mark.parametrize("sndrs, message", [
    ({}, "no SNDRs"),
    ({"tt": 40.0, "ss_hot": float("nan")}, "ss_hot is nan"),
    ({"tt": "40"}, "not a number"),
])
def test_worst_sndr_bad_input_fails(sndrs, message):
    with pytest.raises(MeasurementError, match=message):
        worst_sndr(sndrs)


# all eight codes

def nominal_codes(offset=0.0):
    return {code: offset + 20 * np.log10((code + 1) / 2) for code in range(8)}


def test_code_errors_of_exact_gains_are_zero():
    errors, smallest = measure.code_gain_errors_db(nominal_codes(offset=-0.4))
    assert max(abs(value) for value in errors.values()) == pytest.approx(0.0, abs=1e-12)
    # the smallest nominal step is from 7 to 8 units
    assert smallest == pytest.approx(20 * np.log10(8 / 7))


def test_code_error_picks_the_largest_in_either_order():
    gains = nominal_codes()
    gains[3] += 0.25
    gains[6] -= 0.31
    code, worst = measure.worst_code_error_db(measure.code_gain_errors_db(gains)[0])
    assert (code, worst) == (6, pytest.approx(-0.31))
    gains[3] += 0.1
    code, worst = measure.worst_code_error_db(measure.code_gain_errors_db(gains)[0])
    assert (code, worst) == (3, pytest.approx(0.35))


def test_code_error_is_relative_to_the_0db_code():
    gains = nominal_codes()
    gains[1] += 0.2
    errors, _ = measure.code_gain_errors_db(gains)
    assert errors[0] == pytest.approx(-0.2)
    assert errors[7] == pytest.approx(-0.2)


def test_a_falling_step_shows_as_negative():
    gains = nominal_codes()
    gains[5], gains[4] = gains[4], gains[5]
    assert measure.code_gain_errors_db(gains)[1] < 0


def test_missing_or_garbled_code_fails():
    gains = nominal_codes()
    del gains[7]
    with pytest.raises(measure.MeasurementError):
        measure.code_gain_errors_db(gains)
    gains = nominal_codes()
    gains[2] = float("nan")
    with pytest.raises(measure.MeasurementError):
        measure.code_gain_errors_db(gains)
    with pytest.raises(measure.MeasurementError):
        measure.worst_code_error_db({})
