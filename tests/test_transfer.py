import numpy as np
import pytest

from litvane.measure import MeasurementError, centre_slope, rising_pass, transfer_at


def triangle(count=500):
    """Input 0 -> 1 -> -1 -> 1 with a tanh response of 2 mA full scale."""
    x = np.concatenate([
        np.linspace(0.0, 1.0, count // 4, endpoint=False),
        np.linspace(1.0, -1.0, count // 2, endpoint=False),
        np.linspace(-1.0, 1.0, count // 2),
    ])
    return x, 2e-3 * np.tanh(0.8 * x)


# Rising pass

def test_rising_pass_is_the_last_upward_sweep():
    x, y = triangle()
    rising_x, rising_y = rising_pass(x, y)
    assert rising_x[0] == pytest.approx(-1.0)
    assert rising_x[-1] == pytest.approx(1.0)
    assert rising_x.size == 250
    assert np.all(np.diff(rising_x) > 0)
    assert rising_y[0] < 0 < rising_y[-1]


def test_rising_pass_needs_a_rise():
    x = np.linspace(1.0, -1.0, 100)
    with pytest.raises(MeasurementError):
        rising_pass(x, x)


def test_rising_pass_rejects_a_stall():
    x, y = triangle()
    x = x.copy()
    x[-100] = x[-101]
    with pytest.raises(MeasurementError):
        rising_pass(x, y)


# Values on the curve

def test_transfer_at_known_points():
    x, y = rising_pass(*triangle())
    assert transfer_at(x, y, 1.0) == pytest.approx(2e-3 * np.tanh(0.8), rel=1e-9)
    assert transfer_at(x, y, -0.5) == pytest.approx(-2e-3 * np.tanh(0.4), rel=1e-4)


def test_transfer_at_refuses_to_extrapolate():
    x, y = rising_pass(*triangle())
    with pytest.raises(MeasurementError):
        transfer_at(x, y, 1.01)
    with pytest.raises(MeasurementError):
        transfer_at(x[::-1], y[::-1], 0.0)


# Slope at the centre

def test_centre_slope_of_a_known_curve():
    x = np.linspace(-1.0, 1.0, 2001)
    y = 2e-3 * np.tanh(0.8 * x) + 5e-6
    assert centre_slope(x, y, 0.2) == pytest.approx(1.6e-3, rel=1e-3)


def test_centre_slope_keeps_the_sign():
    x = np.linspace(-1.0, 1.0, 2001)
    assert centre_slope(x, -3.0 * x + 0.1 * x ** 3, 0.2) == pytest.approx(-3.0, rel=1e-9)


def test_centre_slope_needs_both_sides():
    x = np.linspace(0.0, 1.0, 1001)
    with pytest.raises(MeasurementError):
        centre_slope(x, x, 0.2)


def test_centre_slope_needs_points():
    x = np.linspace(-1.0, 1.0, 21)
    with pytest.raises(MeasurementError):
        centre_slope(x, x, 0.2)


def test_centre_slope_rejects_garbled_input():
    x = np.linspace(-1.0, 1.0, 2001)
    y = x.copy()
    y[1000] = np.nan
    with pytest.raises(MeasurementError):
        centre_slope(x, y, 0.2)
    with pytest.raises(MeasurementError):
        centre_slope(x, x[:-1], 0.2)
    with pytest.raises(MeasurementError):
        centre_slope(x, x, -0.2)
