import numpy as np
import pytest

from litvane.measure import MeasurementError, saturation_margin, worst_margin

TONE = 15.625e6


def swing(periods=11, steps=200):
    t = np.arange(periods * steps + 1) / (TONE * steps)
    phase = 2 * np.pi * TONE * t
    return t, phase


# Margin over the window

def test_margin_at_the_bottom_of_the_swing():
    t, phase = swing()
    vds = 1.0 + 0.3 * np.sin(phase)
    vdss = np.full_like(t, 0.4)
    ids = 1e-3 * (1.0 + 0.1 * np.sin(phase))
    margin, current, moment = saturation_margin(t, vds, vdss, ids, 3 / TONE)
    assert margin == pytest.approx(0.3, abs=1e-4)
    assert current == pytest.approx(0.9e-3, rel=1e-4)
    assert np.sin(2 * np.pi * TONE * moment) == pytest.approx(-1.0, abs=1e-4)


def test_margin_uses_magnitudes_of_a_pmos():
    t, phase = swing()
    vds = -(1.0 + 0.3 * np.sin(phase))
    vdss = np.full_like(t, -0.4)
    ids = -1e-3 * np.ones_like(t)
    margin, current, _ = saturation_margin(t, vds, vdss, ids, 3 / TONE)
    assert margin == pytest.approx(0.3, abs=1e-4)
    assert current == pytest.approx(1e-3)


def test_margin_goes_negative_in_triode():
    t, phase = swing()
    vdss = 0.4 + 0.2 * np.sin(phase)
    margin, _, _ = saturation_margin(t, np.full_like(t, 0.5), vdss, np.ones_like(t), 0.0)
    assert margin == pytest.approx(-0.1, abs=1e-4)


def test_margin_ignores_the_settling():
    t, phase = swing()
    vds = 1.0 + 0.3 * np.sin(phase)
    vds[t < 2 / TONE] = 0.1
    margin, _, _ = saturation_margin(t, vds, np.full_like(t, 0.4), np.ones_like(t), 3 / TONE)
    assert margin == pytest.approx(0.3, abs=1e-4)
    margin, _, _ = saturation_margin(t, vds, np.full_like(t, 0.4), np.ones_like(t), 0.0)
    assert margin == pytest.approx(-0.3)


def test_margin_rejects_garbled_input():
    t, phase = swing()
    vds = 1.0 + 0.3 * np.sin(phase)
    vdss = np.full_like(t, 0.4)
    ids = np.ones_like(t)
    with pytest.raises(MeasurementError):
        saturation_margin(t, vds[:-1], vdss, ids, 0.0)
    with pytest.raises(MeasurementError):
        saturation_margin(t, vds, vdss, ids, t[-1] + 1e-9)
    broken = vdss.copy()
    broken[50] = np.inf
    with pytest.raises(MeasurementError):
        saturation_margin(t, vds, broken, ids, 0.0)
    with pytest.raises(MeasurementError):
        saturation_margin(t[::-1], vds, vdss, ids, 0.0)


# Worst device

def test_worst_margin_in_both_orders():
    assert worst_margin({"xsf.xmbp": 0.25, "xbias.xmsinkp": -0.012}) == ("xbias.xmsinkp", -0.012)
    assert worst_margin({"xbias.xmsinkp": -0.012, "xsf.xmbp": 0.25}) == ("xbias.xmsinkp", -0.012)
    assert worst_margin({"xload.xmd1": 0.2, "xsum.xmcgp": 0.05}) == ("xsum.xmcgp", 0.05)


def test_worst_margin_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        worst_margin({})
    with pytest.raises(MeasurementError):
        worst_margin({"xvi.xmi1": float("nan"), "xvi.xmi2": 0.1})
    with pytest.raises(MeasurementError):
        worst_margin({"xvi.xmi1": "0.1"})
