import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import code_change_post as post
from litvane.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
VDD = 3.3
TONE = 15.625e6
NOMINAL = 128e-9
# the pins fall over 1 ns from NOMINAL, so they cross vdd/2 half a nanosecond later
START = NOMINAL + 0.5e-9
UNITS = list(post.UNITS)


def bump(t, center, depth, width=1e-9):
    return depth * np.exp(-((t - center) / width) ** 2)


def ramp(t, begin, length, low, high):
    share = np.clip((t - begin) / length, 0.0, 1.0)
    return low + (high - low) * share


def change_record(stop=330e-9, step=0.05e-9, glitch=0.2, tau=10e-9):
    """111 to 000 at NOMINAL: dump lines fall one slot (1 ns) apart, pass lines rise slowly from 140 ns."""
    t = np.arange(0.0, stop, step)
    held = 0.5 * np.sin(2 * np.pi * TONE * t)
    kick = np.where(t >= START + 5e-9, glitch * np.exp(-(t - START - 5e-9) / tau), 0.0)
    record = {"time": t, "vout": held + kick, "v(vdd)": np.full_like(t, VDD),
              "v(outp)": np.full_like(t, 2.4), "v(outn)": np.full_like(t, 2.4),
              "v(xdut.sp)": np.full_like(t, 2.0), "v(xdut.sn)": np.full_like(t, 2.1),
              "v(xdut.dp)": 1.0 - bump(t, 131e-9, 0.4), "v(xdut.dn)": 1.0 - bump(t, 132e-9, 0.3)}
    for bit in range(3):
        record[f"v(g{bit})"] = ramp(t, NOMINAL, 1e-9, VDD, 0.0)
    for index, unit in enumerate(UNITS):
        # 0.3 V is crossed 10/11 of the way down a 0.5 ns fall, and at 150 ns on the way up
        record[f"v(xdut.dump{unit})"] = ramp(t, START + index * 1e-9, 0.5e-9, VDD, 0.0)
        record[f"v(xdut.pass{unit})"] = ramp(t, 140e-9, 110e-9, 0.0, VDD)
    for name in post.HOLDS:
        record[f"v(xdut.xdrive.{name})"] = np.zeros_like(t)
    record["v(xdut.xdrive.late1)"] = -bump(t, 136e-9, 0.12)
    record["v(xdut.pass1a)"] = record["v(xdut.pass1a)"] - bump(t, 135e-9, 0.05)
    record["v(xdut.pass2c)"] = record["v(xdut.pass2c)"] + bump(t, 280e-9, 0.02)
    return record


def held_record(stop=128e-9, step=0.07e-9, settling=0.0):
    """Two tone periods at the new code; settling adds a transient that is over within the first."""
    t = np.append(np.arange(0.0, stop, step), stop)
    transient = settling * np.exp(-t / 4e-9)
    return {"time": t, "vout": 0.5 * np.sin(2 * np.pi * TONE * t) + transient}


# Known answer

def test_figures_of_a_known_change():
    figures = post.change_figures(change_record(), held_record(), "111", "000", NOMINAL)
    assert figures["drain"] == ("dp", pytest.approx(0.6, abs=1e-4))
    assert figures["well"] == ("dp", pytest.approx(0.6, abs=1e-4))
    assert figures["line"] == ("pass1a", pytest.approx(-0.05, abs=1e-4))
    assert figures["line_high"] == ("pass2c", pytest.approx(0.02, abs=1e-4))
    assert figures["hold"] == ("late1", pytest.approx(-0.12, abs=1e-4))
    # the last unit pair turns on last, so its overlap is the shortest
    expected = 150e-9 - (START + 6e-9 + 0.5e-9 * 3.0 / 3.3)
    assert figures["overlap"] == ("2d", pytest.approx(expected, abs=0.02e-9))
    assert figures["glitch"] == pytest.approx(0.2, abs=2e-3)
    # 0.2 V decaying with 10 ns enters the 10 mV band 10 ns * ln(20) after it starts, 5 ns after the pin
    assert figures["settle"] == pytest.approx(5e-9 + 10e-9 * math.log(20), abs=0.15e-9)


def test_band_is_one_percent_of_full_scale():
    record = change_record(glitch=0.04)
    figures = post.change_figures(record, held_record(), "111", "000", NOMINAL)
    assert figures["settle"] == pytest.approx(5e-9 + 10e-9 * math.log(4), abs=0.15e-9)
    wider = post.change_figures(record, held_record(), "111", "000", NOMINAL, band=0.02)
    assert wider["settle"] == pytest.approx(5e-9 + 10e-9 * math.log(2), abs=0.15e-9)


def test_held_run_is_tiled_from_its_second_period():
    start, stop, points = 130e-9, 320e-9, 1900
    grid = start + (stop - start) * np.arange(points) / points
    tone = 0.5 * np.sin(2 * np.pi * TONE * grid)
    tiles = post.tiled(held_record(settling=0.3), start, stop, points)
    assert np.max(np.abs(tiles - tone)) < 1e-4
    # a held run that is still moving in its second period shows in the tiles
    drifting = held_record()
    drifting["vout"] = drifting["vout"] + 0.1 * drifting["time"] / 128e-9
    assert np.max(np.abs(post.tiled(drifting, start, stop, points) - tone)) > 0.04


def test_settling_against_a_short_held_run_with_its_own_transient():
    figures = post.change_figures(change_record(), held_record(settling=0.3), "111", "000", NOMINAL)
    assert figures["settle"] == pytest.approx(5e-9 + 10e-9 * math.log(20), abs=0.15e-9)


def test_skewed_pin_starts_the_change():
    record = change_record()
    t = record["time"]
    # g2 leaves 3 ns ahead of g0 and g1; the change starts at its crossing
    record["v(g2)"] = ramp(t, NOMINAL - 3e-9, 1e-9, VDD, 0.0)
    figures = post.change_figures(record, held_record(), "111", "000", NOMINAL)
    assert figures["settle"] == pytest.approx(8e-9 + 10e-9 * math.log(20), abs=0.15e-9)
    # a pin more than the search window ahead is not taken for the change
    record["v(g2)"] = ramp(t, NOMINAL - 25e-9, 1e-9, VDD, 0.0)
    with pytest.raises(MeasurementError, match="no falling crossing"):
        post.change_figures(record, held_record(), "111", "000", NOMINAL)


# Worst of the changes

def test_summary_picks_the_worst_in_either_order():
    low_drain = {"drain": ("dn", 0.2), "well": ("dn", 0.2), "line": ("dump0", -0.03),
                 "line_high": ("pass0", 0.01), "hold": ("late2", -0.02), "overlap": ("0", 20e-9),
                 "glitch": 0.3, "settle": 40e-9}
    slow = {"drain": ("dp", 0.5), "well": ("sp", 0.45), "line": ("pass2d", -0.06),
            "line_high": ("dump2a", 0.03), "hold": ("inverted_late0", -0.15), "overlap": ("2d", 12e-9),
            "glitch": 0.4, "settle": 70e-9}
    for order in (("111_000", "000_111"), ("000_111", "111_000")):
        figures = {"111_000": low_drain, "000_111": slow}
        result = post.summary({change: figures[change] for change in order})
        assert result["drain_min_v"] == (0.2, "111_000", "dn")
        assert result["well_min_v"] == (0.2, "111_000", "dn")
        assert result["line_min_v"] == (-0.06, "000_111", "pass2d")
        assert result["line_over_vdd_v"] == (0.03, "000_111", "dump2a")
        assert result["hold_min_v"] == (-0.15, "000_111", "inverted_late0")
        assert result["overlap_min_ns"] == (pytest.approx(12.0), "000_111", "2d")
        assert result["settle_ns"] == (pytest.approx(70.0), "000_111", "")


def test_extreme_in_either_order():
    assert post.extreme({"dp": 0.3, "dn": -0.1}, "drains") == ("dn", -0.1)
    assert post.extreme({"dn": -0.1, "dp": 0.3}, "drains") == ("dn", -0.1)
    assert post.extreme({"dp": 0.3, "dn": -0.1}, "drains", highest=True) == ("dp", 0.3)
    assert post.extreme({"dn": -0.1, "dp": 0.3}, "drains", highest=True) == ("dp", 0.3)


# Missing and garbled input

def test_missing_probe_fails():
    record = change_record()
    del record["v(xdut.dn)"]
    with pytest.raises(MeasurementError, match="no v\\(xdut.dn\\)"):
        post.change_figures(record, held_record(), "111", "000", NOMINAL)


def test_nan_in_a_line_fails():
    record = change_record()
    record["v(xdut.pass2b)"][5000] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        post.change_figures(record, held_record(), "111", "000", NOMINAL)


def test_short_record_fails():
    with pytest.raises(MeasurementError, match="ends"):
        post.change_figures(change_record(stop=250e-9), held_record(), "111", "000", NOMINAL)
    with pytest.raises(MeasurementError, match="not inside the record"):
        post.change_figures(change_record(), held_record(stop=120e-9), "111", "000", NOMINAL)


def test_output_that_never_settles_fails():
    with pytest.raises(MeasurementError, match="never settles"):
        post.change_figures(change_record(tau=1e-6), held_record(), "111", "000", NOMINAL)


def test_wrong_direction_or_no_change_fails():
    with pytest.raises(MeasurementError, match="no rising crossing"):
        post.change_figures(change_record(), held_record(), "000", "111", NOMINAL)
    with pytest.raises(MeasurementError, match="changes no bit"):
        post.change_figures(change_record(), held_record(), "111", "111", NOMINAL)


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        post.main(tmp_path)
    names = {f"code_change_{record}.txt" for _, record, _, _, _ in post.CHANGES}
    names |= {f"code_change_held_{new}.txt" for _, _, _, new, _ in post.CHANGES}
    assert len(names) == 9
    for name in names:
        shutil.copy(CASES / "code_change_garbled.txt", tmp_path / name)
    with pytest.raises(MeasurementError):
        post.main(tmp_path)
