"""The THD benches' decks record what their posts measure: three periods to settle, then the measured ones."""
import re
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
TONE_HZ = 15.625e6
SETTLE_PERIODS = 3
LARGEST_STEP = 0.2e-9
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def seconds(text):
    number, unit = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text).groups()
    return float(number) * SCALE.get(unit, 1.0)


@pytest.mark.parametrize("deck, post", [("thd.sp", "thd_post.py"), ("ds_thd.sp", "thd_post.py"),
                                        ("mc.sp", "mc_post.py"), ("vi_cell.sp", "vi_cell_post.py")])
def test_deck_records_settling_and_the_measured_periods(deck, post):
    script = (BENCHES / post).read_text()
    periods = int(re.search(r"(?m)^PERIODS = (\d+)$", script).group(1))
    calls = re.findall(r"measure\.(?:thd_dbc|harmonics_dbc|fundamental_amplitude)\([^)]*\)", script)
    assert calls and all("periods=PERIODS" in call for call in calls), calls

    runs = re.findall(r"(?m)^tran\s+(\S+)\s+(\S+)\s+0\s+(\S+)\s*$", (BENCHES / deck).read_text())
    assert len(runs) == 1, runs
    step, stop, largest = (seconds(value) for value in runs[0])
    assert stop == pytest.approx((SETTLE_PERIODS + periods) / TONE_HZ, rel=1e-9)
    assert step == largest <= LARGEST_STEP * (1 + 1e-9)


def test_model_bench_runs_the_transistors_as_the_thd_bench():
    from litvane import fit

    script = (BENCHES / "thd_post.py").read_text()
    assert fit.THD_PERIODS == int(re.search(r"(?m)^PERIODS = (\d+)$", script).group(1))
    bench = re.findall(r"(?m)^tran\s+.*$", (BENCHES / "thd.sp").read_text())
    deck = re.findall(r"(?m)^tran\s+.*$", fit.thd_deck("header.spice", "netlist.spice"))
    assert len(bench) == 1 and [line.split() for line in deck] == [line.split() for line in bench]
