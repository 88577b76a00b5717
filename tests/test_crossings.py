import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import crossings


def test_figures_from_both_logs(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: x\ngain_0_db = -1.25\nstep_6_12_db = 6.154\nnoise: 3 points\n")
    (tmp_path / "post.log").write_text("worst_margin_mv = -66.3\n"
                                       "# worst: xsf.xmbn -66.3 mV (follower source, +12 dB code)\n")
    figures = crossings.read_figures(tmp_path)
    assert figures["gain_0_db"] == pytest.approx(-1.25)
    assert figures["step_6_12_db"] == pytest.approx(6.154)
    assert figures["worst_margin_mv"] == pytest.approx(-66.3)
    assert figures["worst_device"] == "xsf.xmbn (follower source, +12 dB code)"
    assert "noise" not in figures


def test_garbled_lines_give_no_figure(tmp_path):
    (tmp_path / "run.log").write_text("gain_0_db = nan-ish\nstep = \n= 3\n")
    assert crossings.read_figures(tmp_path) == {}


def test_missing_logs_give_nothing(tmp_path):
    assert crossings.read_figures(tmp_path) == {}


def test_limits_both_sides():
    window = (5.7, 6.3)
    assert crossings.outside(6.31, window)
    assert crossings.outside(5.69, window)
    assert not crossings.outside(6.0, window)
    assert crossings.outside(-37.9, (None, -38.0))
    assert not crossings.outside(-38.1, (None, -38.0))
    assert crossings.outside(149.0, (150.0, None))
