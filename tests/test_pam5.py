import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from litvane.model import Model
from litvane.pam5 import (
    ECHO_DELAYS,
    ECHO_TAPS,
    FIRST_SYMBOL,
    MODEL_FAR_VOLTS,
    RECORDS,
    REPLICA_DELAY,
    SYMBOL_PERIOD,
    TAIL_SYMBOLS,
    WINDOW_SYMBOLS,
    Training,
    burst,
    DAC_FULL_SCALE,
    dac_lsb,
    dac_output,
    echo,
    echo_suppression,
    fewest_bits,
    hybrid,
    largest_echo,
    main,
    measure_record,
    model_sndr,
    partial_response,
    pwl_span,
    read_records,
    read_symbols,
    record_window,
    require_cover,
    symbols,
    train,
    transmit_steps,
    waveform,
    write_pwl,
)

CASES = Path(__file__).parent / "cases"


# Symbol streams

def test_symbols_reproducible_and_cover_all_levels():
    first = symbols(256, 1)
    assert np.array_equal(first, symbols(256, 1))
    assert not np.array_equal(first, symbols(256, 2))
    assert np.issubdtype(first.dtype, np.integer)
    assert set(first.tolist()) == {-2, -1, 0, 1, 2}


@pytest.mark.parametrize("name, seed", [
    ("pam5_far_symbols.txt", 1),
    ("pam5_near_symbols.txt", 2),
])
def test_stored_streams_match_generator(name, seed):
    path = CASES / name
    header = path.read_text().splitlines()[0]
    assert header.startswith("#")
    assert "python3 -m litvane.pam5 symbols" in header
    assert f"--seed {seed} " in header
    assert np.array_equal(read_symbols(path), symbols(256, seed))


def test_command_line_writes_stream(tmp_path):
    out = tmp_path / "stream.txt"
    assert main(["symbols", "--count", "16", "--seed", "5", "--out", str(out)]) == 0
    assert "--seed 5 " in out.read_text().splitlines()[0]
    assert np.array_equal(read_symbols(out), symbols(16, 5))


@pytest.mark.parametrize("name, message", [
    ("pam5_garbled.txt", ":4: '2x'"),
    ("pam5_out_of_range.txt", ":4: symbol 3"),
    ("no_such_file.txt", "no such file"),
])
def test_bad_symbol_file_fails(name, message):
    with pytest.raises(ValueError, match=message):
        read_symbols(CASES / name)


# Levels

def test_partial_response():
    assert partial_response([2, -2]) == pytest.approx([1.5, -1.0])
    assert partial_response([1, 1, -1], main=0.5, post=0.5) == pytest.approx([0.5, 1.0, 0.0])


def test_echo_taps_and_delays():
    levels = [1.0, 0.0, 0.0, 0.0, 2.0]
    result = echo(levels, taps=[0.5, -0.25], delays=[1, 3])
    assert result == pytest.approx([0.0, 0.5, 0.0, -0.25, 0.0])
    assert echo(levels, taps=[1.0], delays=[0]) == pytest.approx(levels)


def test_echo_rejects_fractional_delay():
    with pytest.raises(ValueError):
        echo([1.0, 2.0], taps=[0.5], delays=[0.5])


# Waveforms

def test_waveform_holds_each_value_and_edges_last_edge():
    values = [1.5, -1.0, 0.5, 0.5, -0.5]
    edge = 1e-9
    start = 3e-9
    times, volts = waveform(values, SYMBOL_PERIOD, edge, start=start)
    assert np.all(np.diff(times) > 0)
    assert np.interp([0.0, start / 2, start], times, volts) == pytest.approx([0.0, 0.0, 0.0])

    boundaries = start + SYMBOL_PERIOD * np.arange(len(values))
    middles = boundaries + SYMBOL_PERIOD / 2
    assert np.interp(middles, times, volts) == pytest.approx(values)

    previous = np.concatenate(([0.0], values[:-1]))
    assert np.interp(boundaries, times, volts) == pytest.approx(previous)
    assert np.interp(boundaries + edge, times, volts) == pytest.approx(values)
    halfway = (previous + np.array(values)) / 2
    assert np.interp(boundaries + edge / 2, times, volts) == pytest.approx(halfway)


def test_waveform_refuses_a_step():
    with pytest.raises(ValueError, match="edge"):
        waveform([1.0, -1.0], SYMBOL_PERIOD, 0.0)


def test_write_pwl_plain_pairs(tmp_path):
    times, volts = waveform(partial_response(symbols(32, 1)), SYMBOL_PERIOD, 1e-9)
    path = tmp_path / "stimulus.txt"
    write_pwl(path, times, volts)
    lines = path.read_text().splitlines()
    assert len(lines) == times.size
    pairs = np.array([[float(field) for field in line.split()] for line in lines])
    assert pairs.shape == (times.size, 2)
    assert pairs[:, 0] == pytest.approx(times, rel=1e-12)
    assert pairs[:, 1] == pytest.approx(volts, rel=1e-12)


def test_write_pwl_rejects_unordered_times(tmp_path):
    with pytest.raises(ValueError, match="increasing"):
        write_pwl(tmp_path / "bad.txt", [0.0, 2e-9, 1e-9], [0.0, 1.0, 0.0])


# Model record

MODEL_RECORDS = [
    ("pam5_model_far.txt", 11),
    ("pam5_model_near.txt", 12),
    ("pam5_train_far.txt", 13),
    ("pam5_train_near.txt", 14),
]
QUIET = 1e-18


def linear_model(gain=1.0, transimpedance=2440.0, noise=QUIET):
    return Model.linear({0: gain}, transimpedance, 190e6, noise)


@pytest.mark.parametrize("name, seed", MODEL_RECORDS)
def test_model_records_match_generator(name, seed):
    path = CASES / name
    words = path.read_text().splitlines()[0].split()
    assert words[:6] == ["#", "generated", "by:", "python3", "-m", "litvane.pam5"]
    count = int(words[words.index("--count") + 1])
    assert int(words[words.index("--seed") + 1]) == seed
    assert words[words.index("--out") + 1] == f"tests/cases/{name}"
    assert count >= FIRST_SYMBOL + WINDOW_SYMBOLS + TAIL_SYMBOLS
    assert np.array_equal(read_symbols(path), symbols(count, seed))


def test_hybrid_peak_and_dac_full_scale():
    # every echo at its own sign's extreme on the last symbol
    far = np.full(16, 2)
    near = np.zeros(16, dtype=int)
    for delay, tap in zip(ECHO_DELAYS, ECHO_TAPS):
        near[[15 - delay, 14 - delay]] = 2 * np.sign(tap)
    assert np.max(np.abs(hybrid(far, near, 1.0, 1.0))) == pytest.approx(1.0)
    # 150 uA of signal a pin, 300 uA differential
    assert dac_lsb(10) * 8 * 512 == pytest.approx(300e-6)
    current, requested = dac_output([100e-6, 0.0, 0.0, 0.0], np.full(16, 8.0), 0)
    assert np.max(requested) == pytest.approx(800e-6)
    assert np.max(current) == pytest.approx(300e-6)


def test_linear_model_without_echo_or_noise():
    assert model_sndr(linear_model(), echo_level=0.0).sndr_db > 90.0


def test_echo_without_replica_gives_its_level():
    model = linear_model()
    far, near = read_records(RECORDS, "measure")
    settled = Training(adc_phase=28, dac_delay=0.0, weights=None)
    levels = {}
    for level in (0.5, 1.0):
        levels[level] = measure_record(model, 0, far, near, level, 1.0, settled, 10).sndr_db
        expected = 10 * np.log10(MODEL_FAR_VOLTS ** 2 / (level ** 2 * np.sum(np.square(ECHO_TAPS))))
        assert levels[level] == pytest.approx(expected, abs=0.15)
    assert levels[0.5] - levels[1.0] == pytest.approx(6.02, abs=0.1)


def test_training_cancels_echo_to_quantization():
    gain, transimpedance = 0.95, 2440.0
    result = model_sndr(linear_model(gain, transimpedance), delay=0.0)
    exact = gain * np.array(ECHO_TAPS) / (4 * transimpedance * result.lsb)
    assert result.coefficients == tuple(np.rint(exact).astype(int))
    assert result.dac_delay == 0.0
    assert result.clipped == 0

    # what rounding the coefficients leaves at the sampling instants
    far, near = read_records(RECORDS, "measure")
    window = record_window(far, near, "measured record")
    rounding = transimpedance * result.lsb * echo(transmit_steps(near), result.coefficients - exact, ECHO_DELAYS)
    signal = gain * MODEL_FAR_VOLTS * partial_response(far)
    expected = 10 * np.log10(np.var(signal[window]) / np.mean(rounding[window] ** 2))
    assert result.sndr_db == pytest.approx(expected, abs=0.3)


def test_inverted_model_is_refused():
    with pytest.raises(ValueError, match="inverted"):
        model_sndr(linear_model(gain=-1.0), replica=False)


def write_records(folder, count, near_count=None):
    for name, seed in MODEL_RECORDS:
        size = near_count if near_count and "near" in name else count
        main(["symbols", "--count", str(size), "--seed", str(seed), "--out", str(folder / name)])


@pytest.mark.parametrize("count, near_count, message", [
    (2000, None, "2000 symbols, the model record needs at least 2093"),
    (2100, 2099, "far-end stream has 2100 symbols and near-end stream 2099"),
])
def test_short_record_fails(tmp_path, count, near_count, message):
    write_records(tmp_path, count, near_count)
    with pytest.raises(ValueError, match=message):
        model_sndr(linear_model(), records=tmp_path)


def test_short_stream_fails_without_files():
    stream = symbols(FIRST_SYMBOL + WINDOW_SYMBOLS, 1)
    with pytest.raises(ValueError, match="training record: .* needs at least"):
        train(linear_model(), 0, stream, stream, 1.0, 1.0)


@pytest.mark.parametrize("options, message", [
    ({"echo_level": float("nan")}, "echo level"),
    ({"echo_level": -1.0}, "echo level"),
    ({"bits": 1}, "bits"),
    ({"bits": 10.0}, "bits"),
    ({"scale": 0.0}, "scale"),
    ({"code": 6}, "no gain code"),
])
def test_bad_record_options_fail(options, message):
    with pytest.raises(ValueError, match=message):
        model_sndr(linear_model(), **options)


# Coefficient bits

def bit_results(pairs):
    return [SimpleNamespace(bits=bits, sndr_db=sndr) for bits, sndr in pairs]


@pytest.mark.parametrize("pairs, expected", [
    ([(6, 31.0), (7, 35.0), (8, 40.0)], 7),
    ([(8, 40.0), (7, 35.0), (6, 31.0)], 7),
    ([(6, 35.0), (7, 33.0), (8, 40.0)], 8),
    ([(8, 33.0), (6, 35.0), (7, 36.0)], None),
])
def test_fewest_bits_in_either_order(pairs, expected):
    assert fewest_bits(bit_results(pairs)) == expected


def test_sweep_command_refuses_missing_model(tmp_path, capsys):
    assert main(["sweep", "--model", str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 1
    assert "no such model file" in capsys.readouterr().err


# Records played by filesource

def test_function_records_cover_the_bench():
    for name in ("function_far.pwl", "function_echo.pwl"):
        assert pwl_span(CASES / name) == (0.0, pytest.approx(2.348e-6))
        require_cover(CASES / name, 2.34e-6, 1.2e-9)


def test_function_records_refuse_a_run_past_their_end():
    for name in ("function_far.pwl", "function_echo.pwl"):
        with pytest.raises(ValueError, match="run needs 0 to 2.35e-06"):
            require_cover(CASES / name, 2.34e-6, 10e-9)
        with pytest.raises(ValueError, match="run needs 0 to 3.04e-06"):
            require_cover(CASES / name, 3.04e-6)


def test_function_burst_starts_after_start_up():
    times, volts = burst(np.array([2, -1, 0]), np.array([1, 1, -2]), 0.3e-6)[0]
    assert times[:2] == pytest.approx([0.0, 0.3e-6])
    assert volts[:2] == pytest.approx([0.0, 0.0])
    # first symbol 0.75 of level 2 at 0.2 V a level, reached one edge later
    assert times[2] == pytest.approx(0.3e-6 + 1e-9)
    assert volts[2] == pytest.approx(0.3)


def test_record_ending_inside_the_run_fails():
    with pytest.raises(ValueError, match="run needs 0 to 3.04e-06"):
        require_cover(CASES / "record_short.pwl", 3.04e-6)


def test_shift_counts_in_either_direction():
    for shift in (10e-9, -10e-9):
        with pytest.raises(ValueError, match="shift"):
            require_cover(CASES / "function_echo.pwl", 2.34e-6, shift)


@pytest.mark.parametrize("name, message", [("record_backwards.pwl", "does not follow"),
                                           ("pam5_garbled.txt", "not a time and a value"),
                                           ("no_such_record.pwl", "no such record")])
def test_bad_record_fails(name, message):
    with pytest.raises(ValueError, match=message):
        pwl_span(CASES / name)


def test_function_bench_uses_the_stated_replica_delay():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "function.sp").read_text()
    values = re.findall(r"^\.param\s+replica_delay\s*=\s*([\d.]+)n\s*$", deck, re.M)
    assert len(values) == 1
    assert float(values[0]) * 1e-9 == pytest.approx(REPLICA_DELAY, abs=1e-15)


def test_suppression_falls_with_the_timing_error():
    model = linear_model()
    aligned = echo_suppression(model, delay=0.0)
    late = echo_suppression(model, delay=0.5e-9)
    later = echo_suppression(model, delay=1.0e-9)
    assert aligned > 40.0
    assert aligned > late > later
    # a replica 0.5 ns off leaves about 2 pi f tau of a 20 to 60 MHz echo
    assert 10.0 < late < 30.0


def test_largest_echo_is_where_the_record_stops_holding():
    model = linear_model()
    level, result = largest_echo(model, 0, steps=6)
    assert result.sndr_db >= 34.0
    assert model_sndr(model, echo_level=level + 4.0 / 2 ** 6).sndr_db < 34.0
    # nothing clips below the DAC's full scale, so the level is at least that far
    first = model_sndr(model, echo_level=1.0)
    assert level >= 0.99 * DAC_FULL_SCALE / first.replica_peak


def test_largest_echo_of_a_model_that_never_holds():
    level, result = largest_echo(linear_model(noise=1e-6), 0, steps=3)
    assert (level, result) == (0.0, None)


def compare_records():
    from litvane.pam5 import COMPARE_FIRST_SYMBOL, COMPARE_SYMBOLS, COMPARE_WINDOW_SYMBOLS, COMPARE_WINDOWS, RATE, sampled
    far = np.asarray(read_records(RECORDS, "measure")[0][:COMPARE_SYMBOLS], dtype=float)
    windows = [COMPARE_FIRST_SYMBOL + index * COMPARE_WINDOW_SYMBOLS + np.arange(COMPARE_WINDOW_SYMBOLS)
               for index in range(COMPARE_WINDOWS)]
    signal = sampled(MODEL_FAR_VOLTS * partial_response(far), 1e-9)
    time = np.arange(signal.size) / RATE
    return far, windows, signal, np.sin(2 * np.pi * 37.1e6 * time), time


def in_windows(time, windows, amplitudes):
    """Amplitude of each window over its own symbols, 0 outside."""
    symbol = (time / SYMBOL_PERIOD).astype(int)
    result = np.zeros(time.size)
    for window, amplitude in zip(windows, amplitudes):
        result[(symbol >= window[0]) & (symbol <= window[-1])] = amplitude
    return result


@pytest.mark.parametrize("amplitudes, worst, error", [
    ((0.02, 0.01, 0.01), 0, 6.02),
    ((0.01, 0.01, 0.04), 2, 12.04),
])
@pytest.mark.parametrize("model_side", [True, False])
def test_comparison_holds_the_worst_window(amplitudes, worst, error, model_side):
    from litvane.pam5 import compare
    far, windows, signal, sine, time = compare_records()
    varied = signal + in_windows(time, windows, amplitudes) * sine
    steady = signal + 0.01 * sine
    model, transistor = (varied, steady) if model_side else (steady, varied)
    result = compare(model, transistor, far, windows)
    assert result.worst_window == worst
    assert result.error_db == pytest.approx(error, abs=0.1)
    assert len(result.model_db) == len(result.transistor_db) == 3


def test_comparison_samples_both_at_the_transistors_phase():
    # each side is clean at one phase only, the model at 3 and the transistors at 9
    from litvane.pam5 import RATE, SAMPLES_PER_SYMBOL, compare
    far, windows, signal, sine, time = compare_records()
    phase = np.arange(signal.size) % SAMPLES_PER_SYMBOL
    transistor = signal + 0.005 * sine + 0.05 * sine * (phase != 9)
    model = signal + 0.01 * sine + 0.05 * sine * (phase != 3)
    result = compare(model, transistor, far, windows)
    assert result.adc_phase == 9
    assert result.error_db == pytest.approx(20 * np.log10(0.06 / 0.005), abs=0.1)
    assert all(m < t for m, t in zip(result.model_db, result.transistor_db))


@pytest.mark.parametrize("gain", [1.1, 0.9])
def test_comparison_difference_of_a_gain_error(gain):
    from litvane.pam5 import compare
    far, windows, signal, sine, _ = compare_records()
    transistor = signal + 0.01 * sine
    assert compare(gain * transistor, transistor, far, windows).difference_db == pytest.approx(-20.0, abs=1e-6)


def test_comparison_refuses_bad_outputs():
    from litvane.pam5 import compare
    far, windows, signal, sine, _ = compare_records()
    transistor = signal + 0.01 * sine
    with pytest.raises(ValueError, match="windows need"):
        compare(transistor, transistor[:5000], far, windows)
    garbled = transistor.copy()
    garbled[4000] = np.nan
    with pytest.raises(ValueError, match="nan"):
        compare(garbled, transistor, far, windows)
    with pytest.raises(ValueError, match="no windows"):
        compare(transistor, transistor, far, [])
    with pytest.raises(Exception, match="inverted"):
        compare(-transistor, -transistor, far, windows)


def test_comparison_stimulus_cancels_on_a_linear_model():
    from litvane.pam5 import COMPARE_SYMBOLS, RATE, compare_stimulus, window_sndr
    model = linear_model()
    v_in, current, far, windows = compare_stimulus(model, delay=0.0)
    assert v_in.size == current.size == far.size * 32 == COMPARE_SYMBOLS * 32
    assert [window[0] for window in windows] == [16, 156, 296]
    cancelled = model.respond(v_in, current, 0, RATE)
    echoed = model.respond(v_in, np.zeros_like(current), 0, RATE)
    for window in windows:
        assert window_sndr(cancelled, far, window, 24) > 40.0
        assert window_sndr(echoed, far, window, 24) < 15.0
