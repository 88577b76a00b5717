import numpy as np
import pytest

from litvane.measure import MeasurementError, crossing_time, switch_overlap

VDD = 3.3
THRESHOLD = 0.3


def ramp(t, begin, length, rising):
    """A gate moving linearly between 0 and VDD over length from begin."""
    share = np.clip((t - begin) / length, 0.0, 1.0)
    return VDD * (share if rising else 1.0 - share)


def grid(stop=100e-9, count=1001, seed=3):
    """Jittered time points, plus the ramps' corners so that interpolation is exact."""
    rng = np.random.default_rng(seed)
    step = stop / (count - 1)
    t = np.arange(count) * step + rng.uniform(-0.3, 0.3, count) * step
    t[0], t[-1] = 0.0, stop
    return np.union1d(t, [10e-9, 11e-9, 30e-9, 31e-9, 43e-9])


# Crossings

def test_crossing_of_a_ramp_is_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.0, 4.0, 4.0])
    assert crossing_time(t, v, 1.0) == pytest.approx(1.25, abs=1e-12)
    assert crossing_time(t, v, 3.0) == pytest.approx(1.75, abs=1e-12)


def test_crossing_direction_and_start():
    t = np.linspace(0.0, 4.0, 401)
    v = np.sin(np.pi * t / 2.0)
    assert crossing_time(t, v, 0.5) == pytest.approx(1.0 / 3.0, abs=1e-4)
    assert crossing_time(t, v, 0.5, rising=False) == pytest.approx(5.0 / 3.0, abs=1e-4)
    assert crossing_time(t, v, -0.5, rising=False) == pytest.approx(7.0 / 3.0, abs=1e-4)
    assert crossing_time(t, v, -0.5, rising=True, start=2.0) == pytest.approx(11.0 / 3.0, abs=1e-4)


def test_missing_crossing_fails():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasurementError, match="no rising crossing"):
        crossing_time(t, t, 2.0)
    with pytest.raises(MeasurementError, match="no falling crossing"):
        crossing_time(t, t, 0.5, rising=False)
    with pytest.raises(MeasurementError, match="no rising crossing"):
        crossing_time(t, t, 0.5, start=0.6)
    wave = np.sin(np.pi * np.linspace(0.0, 4.0, 401) / 2.0)
    with pytest.raises(MeasurementError, match="no rising crossing"):
        crossing_time(np.linspace(0.0, 4.0, 401), wave, 0.5, start=0.5)


# Make before break

def test_overlap_of_a_slow_turn_off():
    t = grid()
    # turn-off crosses 0.3 V at 10 + 3 ns, turn-on at 10 + 10/11 ns
    off = ramp(t, 10e-9, 33e-9, rising=True)
    on = ramp(t, 10e-9, 1e-9, rising=False)
    expected = 3e-9 - 10e-9 / 11
    assert switch_overlap(t, off, on, THRESHOLD, 0.0, 100e-9) == pytest.approx(expected, abs=1e-15)
    assert switch_overlap(t, on, off, THRESHOLD, 0.0, 100e-9) == pytest.approx(expected, abs=1e-15)


def test_gap_is_negative():
    t = grid()
    # the turn-on starts 20 ns late, so both gates sit above 0.3 V from 13 ns
    off = ramp(t, 10e-9, 33e-9, rising=True)
    on = ramp(t, 30e-9, 1e-9, rising=False)
    expected = -(30e-9 + 10e-9 / 11 - 13e-9)
    assert switch_overlap(t, off, on, THRESHOLD, 0.0, 100e-9) == pytest.approx(expected, abs=1e-15)
    assert switch_overlap(t, on, off, THRESHOLD, 0.0, 100e-9) == pytest.approx(expected, abs=1e-15)


def test_gap_outweighs_overlap_in_either_order():
    t = grid()
    off = ramp(t, 10e-9, 33e-9, rising=True)
    on = ramp(t, 10e-9, 1e-9, rising=False)
    # overlap first, then a 2 ns bump of the turning-on gate back above 0.3 V
    bumped = np.where((t > 60e-9) & (t < 62e-9), VDD, on)
    assert switch_overlap(t, off, bumped, THRESHOLD, 0.0, 100e-9) == pytest.approx(-2e-9, abs=0.2e-9)
    # gap first (turn-on 20 ns late), then a 2 ns dip of the turned-off gate
    late = ramp(t, 30e-9, 1e-9, rising=False)
    dipped = np.where((t > 60e-9) & (t < 62e-9), 0.0, off)
    gap = -(30e-9 + 10e-9 / 11 - 13e-9)
    assert switch_overlap(t, dipped, late, THRESHOLD, 0.0, 100e-9) == pytest.approx(gap, abs=0.2e-9)


def test_no_handover_in_the_window():
    t = grid()
    off = ramp(t, 10e-9, 33e-9, rising=True)
    on = ramp(t, 10e-9, 1e-9, rising=False)
    assert switch_overlap(t, off, on, THRESHOLD, 50e-9, 100e-9) == 0.0


def test_window_cuts_the_overlap():
    t = grid()
    off = ramp(t, 10e-9, 33e-9, rising=True)
    on = ramp(t, 10e-9, 1e-9, rising=False)
    assert switch_overlap(t, off, on, THRESHOLD, 12e-9, 100e-9) == pytest.approx(1e-9, abs=1e-15)


# Garbled records

@pytest.mark.parametrize("call, message", [
    (lambda t, v: crossing_time(t, v[:-1], 1.0), "samples"),
    (lambda t, v: crossing_time(t[::-1], v, 1.0), "increasing"),
    (lambda t, v: crossing_time(t, np.where(t > 5e-8, np.nan, v), 1.0), "nan"),
    (lambda t, v: crossing_time(t, v, 1.0, start=2e-7), "outside"),
    (lambda t, v: crossing_time(t[:1], v[:1], 1.0), "two samples"),
    (lambda t, v: switch_overlap(t, v, v[:-1], THRESHOLD, 0.0, 1e-8), "samples"),
    (lambda t, v: switch_overlap(t, v, np.full_like(v, np.inf), THRESHOLD, 0.0, 1e-8), "nan or inf"),
    (lambda t, v: switch_overlap(t, v, v, THRESHOLD, 5e-8, 2e-7), "not inside"),
    (lambda t, v: switch_overlap(t, v, v, THRESHOLD, 5e-8, 4e-8), "not inside"),
    (lambda t, v: switch_overlap(t, v, v, "0.3", 0.0, 1e-8), "not a number"),
    (lambda t, v: switch_overlap([], [], [], THRESHOLD, 0.0, 1e-8), "empty"),
])
def test_garbled_input_fails(call, message):
    t = grid()
    v = ramp(t, 10e-9, 33e-9, rising=True)
    with pytest.raises(MeasurementError, match=message):
        call(t, v)
