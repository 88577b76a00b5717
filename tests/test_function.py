import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import function_post as post
from litvane.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
STOP = 2.34e-6


def deck(stop="2.34u", delay="0.54n", echo=CASES / "function_echo.pwl"):
    far = CASES / "function_far.pwl"
    lines = [
        "* function bench",
        f'.model farfile filesource (file="{far}" amploffset=[0])',
        f'.model echofile filesource (file="{echo}" amploffset=[0])',
        f'.model replicafile filesource (file="{echo}" amploffset=[0])',
        f".param replica_delay={delay}",
        ".control",
        f"tran 0.2n {stop} 0 0.2n",
        f"tran 0.2n {stop} 0 0.2n",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


LOG = "main_gain = 0.99\npath_lead_ns = 0.52\n"


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows)
    path.write_text(text + "\n")


def bench_folder(tmp_path, residual_share=0.1, replica=None):
    """Three runs whose echo is a 40 MHz tone, cancelled down to residual_share of itself."""
    time = np.linspace(0.0, STOP, 9361)
    far = 0.3 * np.sin(2 * np.pi * 15.625e6 * time)
    echo = 0.2 * np.sin(2 * np.pi * 40e6 * time + 0.3)
    if replica is None:
        replica = 97.0 * np.sin(2 * np.pi * 40e6 * time)
    (tmp_path / "run.sp").write_text(deck())
    (tmp_path / "run.log").write_text(LOG)
    write_wrdata(tmp_path / "function_far.txt", {"time": time, "vout": far})
    write_wrdata(tmp_path / "function_echo.txt", {"time": time, "vout": far + echo})
    write_wrdata(tmp_path / "function_cancel.txt",
                 {"time": time, "vout": far + residual_share * echo, "replica_ua": replica})
    return tmp_path


# Whole post script

@pytest.mark.parametrize("share, expected", [(0.1, 20.0), (0.01, 40.0), (0.5, 6.02)])
def test_suppression_from_the_three_runs(tmp_path, share, expected):
    results = post.figures(bench_folder(tmp_path, share))
    assert results["echo_suppression_db"] == pytest.approx(expected, abs=0.01)
    assert results["echo_rms_mv"] == pytest.approx(1e3 * 0.2 / np.sqrt(2), rel=1e-3)
    assert results["replica_delay_ns"] == pytest.approx(0.54)
    assert results["timing_error_ns"] == pytest.approx(0.02)


def test_replica_peak_is_the_whole_run(tmp_path):
    results = post.figures(bench_folder(tmp_path))
    assert results["replica_peak_ua"] == pytest.approx(97.0, rel=1e-3)


@pytest.mark.parametrize("values, expected", [([10.0, -120.0, 80.0], 120.0),
                                              ([-10.0, 120.0, -80.0], 120.0),
                                              ([-130.0, 5.0, 60.0], 130.0),
                                              ([60.0, 5.0, -130.0], 130.0)])
def test_replica_peak_takes_either_sign(tmp_path, values, expected):
    record = tmp_path / "cancel.txt"
    write_wrdata(record, {"time": [0.0, 1e-9, 2e-9], "vout": [0.0, 0.1, 0.2], "replica_ua": values})
    assert post.replica_peak_ua(record) == pytest.approx(expected)


def test_replica_peak_needs_its_column(tmp_path):
    record = tmp_path / "cancel.txt"
    write_wrdata(record, {"time": [0.0, 1e-9], "vout": [0.0, 0.1]})
    with pytest.raises(MeasurementError, match="no replica_ua column"):
        post.replica_peak_ua(record)


def test_replica_peak_refuses_nan(tmp_path):
    record = tmp_path / "cancel.txt"
    record.write_text("time vout replica_ua\n0 0 1\n1e-9 0.1 nan\n")
    with pytest.raises(MeasurementError):
        post.replica_peak_ua(record)


def test_missing_cancelling_run_fails(tmp_path):
    folder = bench_folder(tmp_path)
    (folder / "function_cancel.txt").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        post.figures(folder)


# Deck and records

def test_deck_in_the_tree_passes_its_own_checks():
    text = (ROOT / "benches" / "function.sp").read_text().replace("$ROOT", str(ROOT))
    delay, lead = post.check_deck(text, LOG)
    assert delay == pytest.approx(0.54e-9)
    assert lead == pytest.approx(0.52)


def test_run_stopping_inside_the_window_fails():
    with pytest.raises(ValueError, match="inside the window"):
        post.check_deck(deck(stop="2.3u"), LOG)


def test_run_past_the_records_fails():
    with pytest.raises(ValueError, match="run needs"):
        post.check_deck(deck(stop="3.04u"), LOG)


def test_replica_delay_past_the_record_fails():
    with pytest.raises(ValueError, match="shift"):
        post.check_deck(deck(delay="10n"), LOG)


def test_short_record_fails(tmp_path):
    # the echo record less its last two symbols
    lines = (CASES / "function_echo.pwl").read_text().splitlines()
    short = tmp_path / "short.pwl"
    short.write_text("\n".join(lines[:-4]) + "\n")
    with pytest.raises(ValueError, match="run needs"):
        post.check_deck(deck(echo=short), LOG)


def test_missing_path_lead_fails():
    with pytest.raises(ValueError, match="no path lead"):
        post.check_deck(deck(), "main_gain = 0.99\n")


def test_unreadable_time_fails():
    with pytest.raises(ValueError, match="cannot read the time"):
        post.check_deck(deck(stop="2.34usec"), LOG)
