import numpy as np
import pytest

from litvane.measure import MeasurementError, settle_time, sweep_gap


def loop(offset_up, offset_down, count=400):
    up = np.linspace(-1.0, 1.0, count)
    down = up[::-1]
    x = np.concatenate([up, down[1:]])
    y = np.concatenate([np.tanh(3 * up) + offset_up, np.tanh(3 * down[1:]) + offset_down])
    return x, y


def test_no_gap_for_a_retraced_sweep():
    x, y = loop(0.0, 0.0)
    assert sweep_gap(x, y) < 1e-9


def test_gap_is_the_branch_distance_in_both_orders():
    x, y = loop(0.02, -0.01)
    assert sweep_gap(x, y) == pytest.approx(0.03, abs=1e-6)
    x, y = loop(-0.01, 0.02)
    assert sweep_gap(x, y) == pytest.approx(0.03, abs=1e-6)


def test_gap_catches_a_latch():
    x, y = loop(0.0, 0.0)
    y = y.copy()
    y[:200] = np.where(x[:200] < -0.2, -1.0, y[:200])
    assert sweep_gap(x, y) > 0.3


def test_sweep_must_rise_then_fall():
    x = np.linspace(-1, 1, 100)
    with pytest.raises(MeasurementError):
        sweep_gap(x, np.tanh(x))


def test_sweep_rejects_garbled_input():
    x, y = loop(0.0, 0.0)
    with pytest.raises(MeasurementError):
        sweep_gap(x, y[:-1])
    y = y.copy()
    y[5] = np.nan
    with pytest.raises(MeasurementError):
        sweep_gap(x, y)


def test_settle_time_of_a_known_exponential():
    t = np.linspace(0, 10e-6, 20001)
    v = 1.0 - np.exp(-(t - 1e-6).clip(0) / 100e-9)
    v[t < 1e-6] = 0.0
    # within 1 % after 100 ns * ln(100)
    assert settle_time(t, v, 1e-6, 0.01) == pytest.approx(100e-9 * np.log(100), rel=2e-3)


def test_settle_time_counts_a_late_glitch():
    t = np.linspace(0, 10e-6, 10001)
    v = np.ones_like(t)
    v[(t > 3e-6) & (t < 3.1e-6)] = 1.5
    assert settle_time(t, v, 1e-6, 0.01) == pytest.approx(2.1e-6, abs=2e-9)


def test_settle_time_fails_without_settling():
    t = np.linspace(0, 1e-6, 1001)
    v = t * 1e6
    with pytest.raises(MeasurementError):
        settle_time(t, v, 0.0, 1e-3, final=2.0)
    with pytest.raises(MeasurementError):
        settle_time(t, v, 2e-6, 1e-3)
