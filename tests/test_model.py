import json
import math

import numpy as np
import pytest

from litvane import fit, measure
from litvane.model import F_REF, Model, ModelError, Stage

RATE = 4e9
TONE = 15.625e6


def tone(amplitude, periods=11):
    t = np.arange(int(periods * RATE / TONE)) / RATE
    return t, amplitude * np.sin(2 * np.pi * TONE * t)


# Stages

def test_stage_polynomial_and_its_end_slope():
    stage = Stage([1.0, 0.0, -0.1], span=[-1.0, 1.0])
    assert stage.static(np.array([-2.0, -1.0, 0.0, 0.5, 1.0, 2.0])) == pytest.approx(
        [-1.6, -0.9, 0.0, 0.4875, 0.9, 1.6])


def test_stage_response_of_one_pole():
    stage = Stage([1.0], denominator=[1.0, F_REF / 200e6])
    assert abs(stage.response(np.array([200e6])))[0] == pytest.approx(1 / math.sqrt(2))
    assert stage.poles()[0] == pytest.approx(-200e6)


def test_cubic_gives_its_third_harmonic():
    # y = x - c x^3 at amplitude a: HD3 = (c a^2 / 4) / (1 - 3 c a^2 / 4)
    c, a = 0.04, 1.0
    model = Model.linear({0: 1.0}, 2400.0, 1e12, 1e-9)
    model.codes[0]["vi"].poly = [1.0 / 2400.0, 0.0, -c / 2400.0]
    t, v = tone(a)
    hd3 = measure.harmonics_dbc(t, model.respond(v, np.zeros_like(v), 0, RATE), TONE)[3]
    expected = 20 * math.log10((c * a ** 2 / 4) / (1 - 3 * c * a ** 2 / 4))
    assert hd3 == pytest.approx(expected, abs=0.05)


def test_replica_current_lowers_the_output():
    model = Model.linear({0: 1.0}, 2400.0, 1e12, 1e-9)
    current = np.full(400, 100e-6)
    output = model.respond(np.zeros(400), current, 0, RATE)
    assert output[200] == pytest.approx(-0.24, rel=1e-4)
    assert model.transimpedance(0) == pytest.approx(2400.0)


def test_noise_power_of_flat_density_through_one_pole():
    # flat density e through gain A and one pole f_p: v^2 = (A e)^2 pi/2 f_p
    model = Model.linear({0: 2.0}, 2400.0, 200e6, 10e-9)
    power = model.noise_power(0, 1e3, 1e12)
    assert power == pytest.approx((2 * 10e-9) ** 2 * math.pi / 2 * 200e6, rel=0.01)


def test_output_noise_is_seeded():
    model = Model.linear({0: 1.0}, 2400.0, 200e6, 10e-9)
    first = model.output_noise(4096, RATE, 0, seed=5)
    assert np.array_equal(first, model.output_noise(4096, RATE, 0, seed=5))
    assert not np.array_equal(first, model.output_noise(4096, RATE, 0, seed=6))


# Files

def test_model_file_round_trip(tmp_path):
    model = Model.linear({0: 1.0, 12: 4.0}, 2400.0, 200e6, 10e-9)
    model.save(tmp_path / "model.json")
    again = Model.load(tmp_path / "model.json")
    assert again.gain(12) == pytest.approx(4.0)
    assert again.transimpedance(0) == pytest.approx(2400.0)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["codes"]["0"].pop("load"), "not a model file"),
    (lambda data: data["codes"]["0"]["follower"].update(denominator=[1.0, -5.0]), "not stable"),
    (lambda data: data["codes"]["0"]["vi"].update(poly=[float("nan")]), "nan or inf"),
    (lambda data: data.update(noise_density={"0": [1e-9, -1e-9]}), "not positive"),
])
def test_bad_model_file_fails(tmp_path, change, message):
    Model.linear({0: 1.0}, 2400.0, 200e6, 10e-9).save(tmp_path / "model.json")
    data = json.loads((tmp_path / "model.json").read_text())
    change(data)
    (tmp_path / "model.json").write_text(json.dumps(data))
    with pytest.raises(ModelError, match=message):
        Model.load(tmp_path / "model.json")


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no such model file"):
        Model.load(tmp_path / "none.json")


def test_unknown_code_fails():
    with pytest.raises(ModelError, match="no gain code 6"):
        Model.linear({0: 1.0}, 2400.0, 200e6, 10e-9).gain(6)


# Fitting

def test_fit_poly_recovers_odd_and_even_terms():
    x = np.linspace(-1.3, 1.3, 131)
    y = 0.2 + 1e-3 * x + 2e-6 * x ** 2 - 3e-4 * x ** 3
    poly, error, span = fit.fit_poly(x, y, 5, "test")
    assert poly[:3] == pytest.approx([1e-3, 2e-6, -3e-4], rel=1e-6, abs=1e-12)
    assert span == pytest.approx([-1.3, 1.3])
    assert error < 1e-9


def test_fit_poly_refuses_a_flat_input():
    with pytest.raises(fit.FitError, match="did not move"):
        fit.fit_poly(np.zeros(11), np.arange(11.0), 3, "flat")


def test_rational_fit_finds_two_poles():
    freq = np.geomspace(1e6, 3e9, 140)
    s = 1j * freq
    h = 3.0 / ((1 + s / 180e6) * (1 + s / 700e6))
    numerator, denominator, error = fit.fit_dynamics(freq, h, "two poles")
    poles = sorted(Stage([1.0], numerator, denominator).poles().real)
    assert poles == pytest.approx([-700e6, -180e6], rel=1e-3)
    assert error < 1e-4


def test_dynamic_term_is_fitted_from_a_tone():
    # a stage whose output adds d/dt (e x^3): the fit must find e, sign included
    e = 2e-12
    t, x = tone(1.0, periods=6)
    stage = Stage([1.0])
    y = x + np.gradient(e * x ** 3, 1 / RATE)
    window = t >= 3 / TONE
    dpoly, error = fit.fit_dynamic(stage, x, y, RATE, window, "tone")
    assert dpoly[2] == pytest.approx(e, rel=0.02)
    assert error < 1e-3


def test_split_cell_puts_ammeters_between_the_blocks():
    text = fit.split_cell()
    assert ".subckt litvane_split " in text
    for line in ("vam_vi_p vi_p dp 0", "vam_at_n at_n repp 0", "vam_cg_p lp cg_p 0"):
        assert line in text
    assert "xvi vss inp inn sp sn vi_p vi_n litvane_vi" in text


def test_offsets_need_every_copy():
    log = "\n".join(f"offset 0_{copy} 0.001" for copy in range(fit.OFFSET_COPIES))
    with pytest.raises(fit.FitError, match="0 of 8 outputs at code 12"):
        fit.offsets(log)


def test_mismatch_header_needs_its_four_sections(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOShv.lib mos_tt\n")
    with pytest.raises(fit.FitError, match="found 1 of the four"):
        fit.mismatch_header(header)
