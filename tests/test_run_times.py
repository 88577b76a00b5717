import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import run_times
from run_times import RunTimeError


def make_run(top, relative, seconds, start=1_000_000.0, log="run.log"):
    folder = top / relative
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text("ngspice -b run.sp\n")
    (folder / log).write_text("done\n")
    os.utime(folder / f"{log}.cmd", (start, start))
    os.utime(folder / log, (start + seconds, start + seconds))
    return folder


def test_sums_each_bench_over_its_runs(tmp_path):
    make_run(tmp_path, "litvane/spec/thd/tt", 120)
    make_run(tmp_path, "litvane/spec/thd/ss_hot", 60)
    make_run(tmp_path, "litvane/spec/gain/tt", 6)
    make_run(tmp_path, "litvane/faults/load_latch/tt", 30)
    make_run(tmp_path, "litvane/spec/model/tt", 400, log="command.log")
    table = run_times.run_times(tmp_path)
    assert table[("litvane", "model")] == [1, pytest.approx(400)]
    assert table[("litvane", "thd")] == [2, pytest.approx(180)]
    assert table[("litvane", "gain")] == [1, pytest.approx(6)]
    assert table[("litvane", "faults/load_latch")] == [1, pytest.approx(30)]


def test_a_run_ends_at_its_last_file(tmp_path):
    folder = make_run(tmp_path, "litvane/spec/thd/tt", 100)
    (folder / "post.log").write_text("thd_dbc = -44\n")
    os.utime(folder / "post.log", (1_000_000.0 + 130, 1_000_000.0 + 130))
    assert run_times.run_seconds(folder) == pytest.approx(130)


def test_report_lists_the_longest_first_and_the_total(tmp_path):
    make_run(tmp_path, "litvane/spec/gain/tt", 60)
    make_run(tmp_path, "litvane/spec/function/tt", 600)
    make_run(tmp_path, "litvane_vi/spec/vi_cell/tt", 120)
    lines = run_times.report(run_times.run_times(tmp_path)).splitlines()
    assert "function" in lines[2] and "gain" in lines[4]
    assert lines[-1].split()[-1] == "13.0"


def test_no_run_folders_fails(tmp_path):
    with pytest.raises(RunTimeError):
        run_times.run_times(tmp_path)


def test_a_folder_without_its_command_line_fails(tmp_path):
    folder = tmp_path / "litvane" / "spec" / "thd" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("")
    with pytest.raises(RunTimeError):
        run_times.run_seconds(folder)


def test_files_written_before_the_command_line_do_not_count(tmp_path):
    folder = make_run(tmp_path, "litvane/spec/thd/tt", 40)
    (folder / "run.sp").write_text("* deck\n")
    os.utime(folder / "run.sp", (1_000_000.0 - 300, 1_000_000.0 - 300))
    assert run_times.run_seconds(folder) == pytest.approx(40)


def test_main_exits_non_zero_on_an_empty_folder(tmp_path, capsys):
    assert run_times.main([str(tmp_path)]) == 1
    assert "no run folders" in capsys.readouterr().err


def test_a_folder_with_both_command_lines_fails(tmp_path):
    folder = make_run(tmp_path, "litvane/spec/model/tt", 10, log="command.log")
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    with pytest.raises(RunTimeError):
        run_times.run_seconds(folder)
