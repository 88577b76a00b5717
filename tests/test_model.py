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


@pytest.mark.parametrize("densities", [(10e-9, 40e-9), (40e-9, 10e-9)])
def test_each_code_takes_its_own_noise_density(densities):
    # flat density e_n at code n through gain A_n and one pole f_p: v^2 = (A_n e_n)^2 pi/2 f_p
    gains = {0: 1.0, 12: 4.0}
    model = Model.linear(gains, 2400.0, 200e6, 1e-9)
    model.noise_density = {0: [densities[0]] * 2, 12: [densities[1]] * 2}
    for code, density in zip(gains, densities):
        assert model.input_noise(10e6, code) == pytest.approx(density)
        expected = (gains[code] * density) ** 2 * math.pi / 2 * 200e6
        assert model.noise_power(code, 1e3, 1e12) == pytest.approx(expected, rel=0.01)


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
    with pytest.raises(fit.FitError, match=f"0 of {fit.OFFSET_COPIES} outputs at code 12"):
        fit.offsets(log)


def test_mismatch_header_needs_its_four_sections(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOShv.lib mos_tt\n")
    with pytest.raises(fit.FitError, match="found 1 of the four"):
        fit.mismatch_header(header)


# noise

def test_output_noise_samples_carry_the_noise_power():
    model = Model.linear({0: 2.0}, 2440.0, 190e6, 10e-9)
    rate = 4e9
    samples = model.output_noise(2 ** 18, rate, 0, seed=3)
    expected = model.noise_power(0, 1e3, rate / 2)
    assert np.var(samples) == pytest.approx(expected, rel=0.1)
    # density 10 nV at a gain of 2 through one pole p, up to F: (20 nV)^2 p atan(F / p)
    assert expected == pytest.approx((20e-9) ** 2 * 190e6 * math.atan(rate / 2 / 190e6), rel=0.02)


def test_noise_reaches_the_pam5_record():
    from litvane import pam5
    density = 4.5e-7
    model = Model.linear({0: 1.0}, 2440.0, 190e6, density)
    result = pam5.model_sndr(model, echo_level=0.0, delay=0.0)
    signal = pam5.MODEL_FAR_VOLTS ** 2 * 2 * (0.75 ** 2 + 0.25 ** 2)
    expected = 10 * math.log10(signal / model.noise_power(0, 1e3, pam5.RATE / 2))
    assert result.sndr_db == pytest.approx(expected, abs=0.5)


def write_record(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_code_runs(folder, code, output_density, gain):
    tag = fit._tag(code)
    freq = np.geomspace(1e6, 1e9, 31)
    write_record(folder / f"noise_{tag}.txt", ("frequency", "onoise_spectrum"),
                 (freq, np.full(freq.size, output_density)))
    write_record(folder / f"ac_{tag}.txt", ("frequency", "v_s_re", "v_s_im", "v_o_re", "v_o_im"),
                 (freq, np.ones(freq.size), np.zeros(freq.size), np.zeros(freq.size), np.full(freq.size, gain)))


def test_noise_is_referred_to_the_input_at_its_own_code(tmp_path):
    # output density and gain differ at every code, and each code must take its own pair
    runs = {-6: (30e-9, 0.5), 0: (40e-9, 1.0), 6: (60e-9, 2.0), 12: (80e-9, 4.0)}
    for code, (output_density, gain) in runs.items():
        write_code_runs(tmp_path, code, output_density, gain)
    freq, density = fit.fit_noise(tmp_path)
    assert len(freq) == 31
    for code, (output_density, gain) in runs.items():
        assert density[code] == pytest.approx([output_density / gain] * 31, rel=1e-6)


def test_noise_fit_needs_every_code(tmp_path):
    for code in (-6, 0, 6):
        write_code_runs(tmp_path, code, 40e-9, 1.0)
    with pytest.raises(measure.MeasurementError):
        fit.fit_noise(tmp_path)


def test_garbled_noise_run_fails(tmp_path):
    for code in (-6, 0, 6, 12):
        write_code_runs(tmp_path, code, 40e-9, 1.0)
    (tmp_path / "noise_12.txt").write_text("frequency onoise_spectrum\n1e6 banana\n")
    with pytest.raises(measure.MeasurementError):
        fit.fit_noise(tmp_path)


# offset

def test_offset_moves_the_output_by_itself():
    model = Model.linear({0: 1.0}, 2440.0, 190e6, 1e-9)
    v_in = np.zeros(4000)
    shifted = model.respond(v_in, np.zeros_like(v_in), 0, 4e9, offset=0.012)
    assert shifted[2000] == pytest.approx(0.012, rel=1e-3)
    with pytest.raises(ModelError):
        model.respond(v_in, np.zeros_like(v_in), 0, 4e9, offset=math.nan)


def test_offset_makes_second_harmonic_in_a_curved_load():
    model = Model.linear({0: 1.0}, 2440.0, 190e6, 1e-9)
    model.codes[0]["load"] = Stage([2440.0, 0.0, -2e9])
    t, v_in = tone(0.2)
    quiet = model.respond(v_in, np.zeros_like(v_in), 0, 256 * 15.625e6)
    offset = model.respond(v_in, np.zeros_like(v_in), 0, 256 * 15.625e6, offset=0.05)
    assert measure.harmonics_dbc(t, quiet, 15.625e6)[2] < -80
    assert measure.harmonics_dbc(t, offset, 15.625e6)[2] > -60


def test_offset_spread_between_codes():
    model = Model.linear({code: 1.0 for code in (-6, 0, 6, 12)}, 2440.0, 190e6, 1e-9)
    model.offset_sigma = 8.9e-3
    model.notes["offset_sigma_12"] = 15.0e-3
    assert model.offset_spread(0) == pytest.approx(8.9e-3)
    assert model.offset_spread(12) == pytest.approx(15.0e-3)
    assert model.offset_spread(-6) < model.offset_spread(0) < model.offset_spread(6) < model.offset_spread(12)
    model.offset_sigma = math.nan
    assert math.isnan(model.offset_spread(0))
    with pytest.raises(ModelError):
        model.offset_spread(3)


def test_pam5_record_carries_the_drawn_offset():
    from litvane import pam5
    model = Model.linear({0: 1.0}, 2440.0, 190e6, 1e-12)
    assert pam5.drawn_offset(model, 0) == 0.0
    model.offset_sigma = 9e-3
    model.notes["offset_sigma_12"] = 15e-3
    drawn = pam5.drawn_offset(model, 0)
    assert drawn == pam5.drawn_offset(model, 0) != 0.0
    assert abs(drawn) < 4 * 9e-3
    assert pam5.model_sndr(model, echo_level=0.0, delay=0.0).offset == drawn


@pytest.mark.parametrize("offset, change_db", [(0.125, 20 * math.log10(1.5)), (-0.125, 20 * math.log10(0.5))])
def test_pam5_waveform_carries_the_drawn_offset(offset, change_db):
    # A follower y = v + c v^2 turns an offset u at its input into a gain of 1 + 2 c u on the signal and
    # leaves the error c v^2 as it is, so the SNDR moves by 20 log10(1 + 2 c u) with the offset.
    from litvane import pam5
    model = Model.linear({0: 1.0}, 2440.0, 1e12, 1e-18)
    model.codes[0]["follower"] = Stage([1.0, 2.0])
    quiet = pam5.model_sndr(model, echo_level=0.0, replica=False, offset=0.0)
    shifted = pam5.model_sndr(model, echo_level=0.0, replica=False, offset=offset)
    assert shifted.offset == offset
    assert shifted.sndr_db - quiet.sndr_db == pytest.approx(change_db, abs=0.1)


def test_transistor_record_starts_from_rest(tmp_path):
    times = np.arange(0, 101) * 0.25e-9
    write_record(tmp_path / "pam5.txt", ("time", "vout"), (times, 0.02 + 0.5 * np.sin(1e8 * times)))
    grid = np.arange(0, 81) * 0.3e-9
    assert fit.transistor_record(tmp_path, grid) == pytest.approx(0.5 * np.sin(1e8 * grid), abs=1e-3)
    with pytest.raises(fit.FitError, match="ends at"):
        fit.transistor_record(tmp_path, np.arange(0, 101) * 0.3e-9)
    (tmp_path / "pam5.txt").write_text("time vout\n0 banana\n")
    with pytest.raises(measure.MeasurementError):
        fit.transistor_record(tmp_path, grid)


def test_replica_filter_acts_on_the_replica_path_only():
    model = Model.linear({0: 1.0}, 2400.0, 1e12, 1e-9)
    model.codes[0]["replica"] = Stage([0.5], denominator=[1.0, F_REF / 100e6])
    assert model.transimpedance(0) == pytest.approx(1200.0)
    assert abs(model.replica_response(np.array([100e6]), 0)[0]) == pytest.approx(1200.0 / math.sqrt(2), rel=1e-6)
    assert abs(model.main_response(np.array([100e6]), 0)[0]) == pytest.approx(1.0, rel=1e-6)
    output = model.respond(np.zeros(4000), np.full(4000, 100e-6), 0, RATE)
    assert output[3000] == pytest.approx(-0.12, rel=1e-4)
    assert model.respond(np.zeros(4000), np.zeros(4000), 0, RATE, offset=0.012)[3000] == pytest.approx(0.012, rel=1e-3)


def test_replica_share_of_one_pole():
    # the attenuator takes 1% at DC and more above 175 MHz: share = 0.99 / (1 + jf / 175 MHz)
    freq = np.geomspace(1e6, 3e9, 140)
    share = 0.99 / (1 + 1j * freq / 175e6)
    record = {"frequency": freq, "i_at_re": (1 - share).real, "i_at_im": (1 - share).imag}
    stage, error = fit.fit_replica(freq, record, "test")
    assert stage.slope == pytest.approx(0.99, rel=1e-4)
    assert stage.poles().real == pytest.approx([-175e6], rel=1e-3)
    assert error < 1e-3
    with pytest.raises(fit.FitError, match="other frequencies"):
        fit.fit_replica(freq[:-1], record, "test")
