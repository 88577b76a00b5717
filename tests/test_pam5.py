from pathlib import Path

import numpy as np
import pytest

from litvane.pam5 import (
    SYMBOL_PERIOD,
    echo,
    main,
    partial_response,
    read_symbols,
    symbols,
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
