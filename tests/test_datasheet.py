import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet
from datasheet import (
    DatasheetError,
    bandwidth_hz,
    code_glitch,
    compression_range,
    figures_of,
    group_delay_s,
    noise_groups,
    peaking_db,
    read_figures,
    read_raw,
    rejection_db,
)

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(6, 9.5, 141)


def one_pole_db(pole, gain_db=12.0):
    return gain_db - 10 * np.log10(1 + (FREQUENCY / pole) ** 2)


# Bandwidth and peaking

def test_bandwidth_of_one_pole():
    # exactly 3 dB down, a little short of the pole
    edge = math.sqrt(10 ** 0.3 - 1)
    assert bandwidth_hz(FREQUENCY, one_pole_db(180e6)) == pytest.approx(180e6 * edge, rel=5e-4)
    assert bandwidth_hz(FREQUENCY, one_pole_db(90e6, gain_db=-6.0)) == pytest.approx(90e6 * edge, rel=5e-4)


def test_bandwidth_of_two_poles():
    gain = -20 * np.log10(1 + (FREQUENCY / 200e6) ** 2)
    assert bandwidth_hz(FREQUENCY, gain) == pytest.approx(200e6 * math.sqrt(10 ** 0.15 - 1), rel=5e-4)


def test_bandwidth_needs_a_fall():
    with pytest.raises(DatasheetError, match="never falls"):
        bandwidth_hz(FREQUENCY, np.full(FREQUENCY.size, 6.0))
    with pytest.raises(DatasheetError, match="never falls"):
        bandwidth_hz(FREQUENCY[:20], one_pole_db(180e6)[:20])


def test_peaking_of_a_resonance():
    # second order, Q = 1: peak 1.25 dB above the low-frequency gain
    ratio = FREQUENCY / 300e6
    gain = -10 * np.log10((1 - ratio ** 2) ** 2 + ratio ** 2)
    assert peaking_db(FREQUENCY, gain) == pytest.approx(20 * np.log10(2 / math.sqrt(3)), abs=0.01)
    assert peaking_db(FREQUENCY, one_pole_db(180e6)) == 0.0


def test_curves_reject_garbled_input():
    gain = one_pole_db(180e6)
    with pytest.raises(DatasheetError):
        bandwidth_hz(FREQUENCY, gain[:-1])
    with pytest.raises(DatasheetError):
        bandwidth_hz(FREQUENCY[::-1], gain)
    broken = gain.copy()
    broken[7] = np.nan
    with pytest.raises(DatasheetError):
        bandwidth_hz(FREQUENCY, broken)
    with pytest.raises(DatasheetError):
        peaking_db(FREQUENCY, broken)


# Group delay

def test_group_delay_of_a_pure_delay():
    phase = -360.0 * FREQUENCY[:60] * 1.8e-9
    assert group_delay_s(FREQUENCY[:60], phase) == pytest.approx(np.full(60, 1.8e-9), rel=1e-6)


def test_group_delay_of_one_pole_and_its_sign():
    pole = 200e6
    phase = -np.degrees(np.arctan(FREQUENCY / pole))
    expected = 1 / (2 * np.pi * pole) / (1 + (FREQUENCY / pole) ** 2)
    assert group_delay_s(FREQUENCY, phase) == pytest.approx(expected, rel=0.02)
    # a leading phase is a negative delay
    assert np.all(group_delay_s(FREQUENCY, -phase) < 0)


def test_group_delay_refuses_a_wrapped_phase():
    phase = -360.0 * FREQUENCY * 2e-9
    wrapped = (phase + 180.0) % 360.0 - 180.0
    with pytest.raises(DatasheetError, match="continuous"):
        group_delay_s(FREQUENCY, wrapped)


# Supply rejection

def test_rejection_in_both_orders():
    assert rejection_db(4.0, 0.004) == pytest.approx(60.0)
    assert rejection_db(0.004, 4.0) == pytest.approx(-60.0)
    assert rejection_db(1.0, 0.5) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("signal, supply", [(1.0, 0.0), (0.0, 1.0), (-1.0, 0.1), (1.0, float("nan")), ("1", 0.1)])
def test_rejection_refuses_bad_magnitudes(signal, supply):
    with pytest.raises(DatasheetError):
        rejection_db(signal, supply)


# Replica range

def test_compression_range_of_tanh():
    # d/dx tanh = sech^2, 1 dB down where cosh x = 10^(1/40)
    current = np.linspace(-800e-6, 800e-6, 801)
    scale = 300e-6
    edge = scale * math.acosh(10 ** (1 / 40))
    low, high = compression_range(current, -2.4e3 * scale * np.tanh(current / scale))
    assert low == pytest.approx(-edge, rel=2e-3)
    assert high == pytest.approx(edge, rel=2e-3)


def test_compression_range_keeps_each_side():
    current = np.linspace(-800e-6, 800e-6, 801)
    output = np.where(current < 0, 200e-6 * np.tanh(current / 200e-6), 400e-6 * np.tanh(current / 400e-6))
    edge = math.acosh(10 ** (1 / 40))
    low, high = compression_range(current, output)
    assert (low, high) == pytest.approx((-200e-6 * edge, 400e-6 * edge), rel=5e-3)
    low, high = compression_range(-current[::-1], -output[::-1])
    assert (low, high) == pytest.approx((-400e-6 * edge, 200e-6 * edge), rel=5e-3)


def test_compression_range_needs_the_drop():
    current = np.linspace(-100e-6, 100e-6, 201)
    with pytest.raises(DatasheetError, match="within"):
        compression_range(current, 2.4e3 * current)
    with pytest.raises(DatasheetError, match="span zero"):
        compression_range(current + 200e-6, current)


# Code change glitch

def glitch_runs(glitch, tau, start=512e-9, stop=1023e-9, amplitude=0.4):
    time = np.arange(0, 1536e-9, 0.05e-9)
    tone = amplitude * np.sin(2 * np.pi * datasheet.TONE_HZ * time)
    after = time >= start
    kick = np.where(after, glitch * np.exp(-(time - start) / tau), 0.0)
    return (time, tone + kick), (time, tone), start, stop


@pytest.mark.parametrize("glitch", [0.3, -0.3])
def test_code_glitch_of_a_known_kick(glitch):
    changed, held, start, stop = glitch_runs(glitch, 20e-9)
    size, recovery, amplitude = code_glitch(changed, held, start, stop)
    assert size == pytest.approx(0.3, rel=1e-3)
    assert amplitude == pytest.approx(0.4, rel=1e-3)
    # within 1% of 0.4 V after 20 ns * ln(0.3 / 0.004)
    assert recovery == pytest.approx(20e-9 * math.log(0.3 / 0.004), abs=0.2e-9)


def test_code_glitch_that_never_recovers():
    changed, held, start, stop = glitch_runs(0.3, 2e-6)
    with pytest.raises(DatasheetError, match="never settles"):
        code_glitch(changed, held, start, stop)


# Logs

def test_figures_from_the_logs(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: x\ngain_db_c001 = -0.0113\nNo. of Data Rows : 1\n")
    (tmp_path / "post.log").write_text("hd2_dbc = -64.05\n")
    (tmp_path / "command.log").write_text("model.pam5_sndr_db = 38.5\n")
    assert read_figures(tmp_path) == {"gain_db_c001": -0.0113, "hd2_dbc": -64.05, "model.pam5_sndr_db": 38.5}
    assert figures_of(tmp_path, ["pam5_sndr_db"], bench="model") == {"pam5_sndr_db": 38.5}


def test_missing_or_garbled_figures_fail(tmp_path):
    with pytest.raises(DatasheetError, match="no such run folder"):
        read_figures(tmp_path / "absent")
    with pytest.raises(DatasheetError, match="holds no"):
        read_figures(tmp_path)
    (tmp_path / "run.log").write_text("thd_dbc = nan\nhd2_dbc = -64\nhd2_dbc = -61\n")
    with pytest.raises(DatasheetError, match="printed twice"):
        read_figures(tmp_path)
    (tmp_path / "run.log").write_text("thd_dbc = nan\nhd2_dbc = -64\nvout_pp = 1e999\n")
    with pytest.raises(DatasheetError, match="vout_pp"):
        read_figures(tmp_path)
    (tmp_path / "run.log").write_text("thd_dbc = nan\nhd2_dbc = -64\n")
    with pytest.raises(DatasheetError, match="thd_dbc not printed"):
        figures_of(tmp_path, ["hd2_dbc", "thd_dbc"])


def test_every_sample_must_be_there(tmp_path):
    for index in (1, 2, 4):
        (tmp_path / f"ss_hot_sample_{index}").mkdir()
    (tmp_path / "tt_sample_3").mkdir()
    with pytest.raises(DatasheetError, match=r"found \[1, 2, 4\]"):
        datasheet.sample_folders(tmp_path, "ss_hot", count=4)
    (tmp_path / "ss_hot_sample_3").mkdir()
    assert [folder.name for folder in datasheet.sample_folders(tmp_path, "ss_hot", count=4)] == [
        "ss_hot_sample_1", "ss_hot_sample_2", "ss_hot_sample_3", "ss_hot_sample_4"]


def test_every_amplitude_must_be_there(tmp_path):
    for value in ("0.5", "1", "2.5"):
        (tmp_path / f"ss_hot_vpp_{value}").mkdir()
    with pytest.raises(DatasheetError, match="vpp = 2"):
        datasheet.amplitude_folders(tmp_path, "ss_hot", ("0.5", "1", "2", "2.5"))
    found = datasheet.amplitude_folders(tmp_path, "ss_hot", ("2.5", "0.5"))
    assert [(value, folder.name) for value, folder in found.items()] == [
        (2.5, "ss_hot_vpp_2.5"), (0.5, "ss_hot_vpp_0.5")]


# Noise

def test_noise_groups_of_a_known_record():
    names, table = read_raw(CASES / "noise_good.raw")
    frequency, total, groups, devices = noise_groups(names, table)
    assert frequency == pytest.approx([1e6, 1e7])
    # the generators listed under each device are not counted again
    assert groups["V/I (litvane_vi)"] == pytest.approx([3e-9, 3e-9])
    assert groups["bias (litvane_bias)"] == pytest.approx([4e-9, 2e-9])
    assert groups[datasheet.SOURCE_GROUP] == pytest.approx([np.sqrt(2) * 1e-9, np.sqrt(2) * 1e-9])
    assert devices["xdut.xbias.xrsinkp"] == pytest.approx([4e-9, 2e-9])
    assert set(groups) == {"V/I (litvane_vi)", "bias (litvane_bias)", datasheet.SOURCE_GROUP}


def test_noise_groups_must_add_up():
    names, table = read_raw(CASES / "noise_short.raw")
    with pytest.raises(DatasheetError, match="add up"):
        noise_groups(names, table)


def test_noise_group_of_an_unknown_instance():
    names, table = read_raw(CASES / "noise_good.raw")
    names = [name.replace("xdut.xvi", "xdut.xnew") for name in names]
    with pytest.raises(DatasheetError, match="no group holds"):
        noise_groups(names, table)


@pytest.mark.parametrize("case, message", [
    ("noise_garbled.raw", "not a number"),
    ("noise_truncated.raw", "values, expected"),
    ("absent.raw", "no such file"),
])
def test_garbled_raw_files_fail(case, message):
    with pytest.raises(DatasheetError, match=message):
        read_raw(CASES / case)


# Largest echo over several records

def fake_echoes(monkeypatch, levels):
    """largest_echo answering from a table by record folder, and a model that needs no file."""
    monkeypatch.setattr(datasheet.Model, "load", staticmethod(lambda path: "model"))
    monkeypatch.setattr(datasheet.pam5, "largest_echo",
                        lambda model, code, records: (levels[records], None if levels[records] == 0 else
                                                      f"result at {levels[records]}"))


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_echo_span_takes_the_lowest_record(monkeypatch, order):
    fake_echoes(monkeypatch, {"a": 1.41, "b": 1.72, "c": 1.55})
    low, high, result = datasheet.echo_span(("model.json", 0, list(order)))
    assert (low, high, result) == (1.41, 1.72, "result at 1.41")


def test_echo_span_reports_a_record_that_holds_no_echo(monkeypatch):
    fake_echoes(monkeypatch, {"a": 1.5, "b": 0.0})
    assert datasheet.echo_span(("model.json", 12, ["a", "b"])) == (0.0, 1.5, None)


def test_echo_records_are_seeded_and_as_long_as_the_stored_ones(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    folders = datasheet.echo_records()
    assert folders[0] == datasheet.pam5.RECORDS and len(folders) == 1 + len(datasheet.ECHO_RECORD_SEEDS)
    for folder in folders[1:]:
        for kind in ("train", "measure"):
            far, near = datasheet.pam5.read_records(folder, kind)
            stored, _ = datasheet.pam5.read_records(datasheet.pam5.RECORDS, kind)
            assert far.size == stored.size and not np.array_equal(far, stored)
    again = datasheet.echo_records()
    assert all((a / "pam5_model_far.txt").read_text() == (b / "pam5_model_far.txt").read_text()
               for a, b in zip(folders[1:], again[1:]))


def test_noise_groups_hold_the_top_cells_well_junctions():
    names = ["frequency", "onoise_spectrum", "onoise_d.xdut.xwell_dp.doutcaparea",
             "onoise_n.xdut.xvi.xmi1.nsg13_hv_pmos"]
    table = [[1e7, 5e-9, 3e-9, 4e-9]]
    _, _, groups, devices = noise_groups(names, table)
    assert groups[datasheet.WELL_GROUP] == pytest.approx([3e-9])
    assert groups["V/I (litvane_vi)"] == pytest.approx([4e-9])
    assert devices["xdut.xwell_dp"] == pytest.approx([3e-9])


def test_read_figures_takes_meas_lines_with_their_window(tmp_path):
    (tmp_path / "run.log").write_text(
        "off_supply          =  -2.055560e-05 from=  2.000000e-06 to=  3.000000e-06\n"
        "off_supply_ua       =  2.05556e+01\n"
        "vout_at             =  1.5e-01 at=  1.0e-06\n"
        "glitch = 0.3 from= garbled\n")
    figures = read_figures(tmp_path)
    assert figures == {"off_supply": pytest.approx(-2.05556e-5), "off_supply_ua": pytest.approx(20.5556),
                       "vout_at": pytest.approx(0.15)}


# Power

def power_logs(root, values):
    for corner, milliwatts in values.items():
        folder = root / datasheet.OUT / "power" / "spec" / "power" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("".join(f"power_c{code}_mw = {milliwatts + 0.01 * index}\n"
                                                for index, code in enumerate(datasheet.CODES)))
    off = root / datasheet.OUT / "ds_off" / "spec" / "ds_off" / "tt"
    off.mkdir(parents=True)
    (off / "run.log").write_text("off_supply_ua = 16.8\noff_repp_v = 0.004\n")
    start = root / datasheet.OUT / "startup" / "spec" / "startup" / "tt"
    start.mkdir(parents=True)
    (start / "post.log").write_text("settle_ns = 143.1\nsettle_outp_ns = 120.0\nsettle_tailp_ns = 40.0\n")


@pytest.mark.parametrize("corners", [("tt", "ff_cold"), ("ff_cold", "tt")])
def test_power_has_a_column_for_every_corner(tmp_path, monkeypatch, corners):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    power_logs(tmp_path, {"tt": 13.76, "ff_cold": 15.14})
    off, startup = datasheet.Run("ds_off", "ds_off", ("tt",)), datasheet.Run("startup", "startup", ("tt",))
    text = datasheet.section_power(datasheet.Run("power", "power", corners), off, startup)
    header = "| g2 g1 g0 | " + " | ".join(f"{corner}, mW" for corner in corners) + " |"
    assert header in text
    figures = {"tt": ("13.76", "13.83"), "ff_cold": ("15.14", "15.21")}
    first, last = (" | ".join(figures[corner][end] for corner in corners) for end in (0, 1))
    assert f"| 0 0 0 | {first} |" in text
    assert f"| 1 1 1 | {last} |" in text


def test_power_of_a_missing_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    power_logs(tmp_path, {"tt": 13.76})
    with pytest.raises(DatasheetError, match="no such run folder"):
        datasheet.section_power(datasheet.Run("power", "power", ("tt", "ff_cold")),
                                datasheet.Run("ds_off", "ds_off", ("tt",)),
                                datasheet.Run("startup", "startup", ("tt",)))
