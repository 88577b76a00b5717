"""The finger merge of Magic's extraction: known sums, what stays apart, and input it must refuse."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tools.merge_fingers import MergeError, merge, number


def devices(text):
    """{name: (nets, {parameter: value})} of the X lines that name a kit MOS."""
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X") and "mos" in tokens[5]:
            found[tokens[0]] = (tokens[1:5], {k: number(v) for k, v in (t.split("=") for t in tokens[6:])})
    return found


def cell(*lines):
    return "\n".join(["* test, extracted by Magic", ".subckt t d g s b", *lines, ".ends t"]) + "\n"


FINGER = "w=2u l=0.5u ad={ad} pd={pd} as={as_} ps={ps} pre_layout=0"


def finger(name, drain, gate, source, bulk, ad, as_, pd=3, ps=5, model="sg13_hv_pmos"):
    sizes = FINGER.format(ad=f"{ad}p", as_=f"{as_}p", pd=f"{pd}u", ps=f"{ps}u")
    return f"{name} {drain} {gate} {source} {bulk} {model} {sizes}"


def test_two_fingers_one_turned_round_make_one_device():
    # X1 is drawn with drain and source swapped: its source junction joins the merged drain
    text = merge(cell(finger("X0", "d", "g", "s", "b", ad=1, as_=2, pd=3, ps=5),
                      finger("X1", "s", "g", "d", "b", ad=7, as_=11, pd=13, ps=17)))
    found = devices(text)
    assert list(found) == ["X0"]
    nets, sizes = found["X0"]
    assert nets == ["d", "g", "s", "b"]
    assert sizes["w"] == pytest.approx(4e-6, rel=1e-6, abs=0)
    assert sizes["ng"] == 2
    assert sizes["l"] == pytest.approx(0.5e-6, rel=1e-6, abs=0)
    assert sizes["ad"] == pytest.approx(12e-12, rel=1e-6, abs=0)   # 1 + X1's source 11
    assert sizes["as"] == pytest.approx(9e-12, rel=1e-6, abs=0)    # 2 + X1's drain 7
    assert sizes["pd"] == pytest.approx(20e-6, rel=1e-6, abs=0)    # 3 + 17
    assert sizes["ps"] == pytest.approx(18e-6, rel=1e-6, abs=0)    # 5 + 13


def test_merged_drain_is_the_first_net_by_name_in_either_order():
    first = devices(merge(cell(finger("X0", "s", "g", "d", "b", 1, 2), finger("X1", "d", "g", "s", "b", 7, 11))))
    second = devices(merge(cell(finger("X0", "d", "g", "s", "b", 7, 11), finger("X1", "s", "g", "d", "b", 1, 2))))
    assert first["X0"][0] == second["X0"][0] == ["d", "g", "s", "b"]
    # the same fingers in the other order give the same junctions
    for found in (first, second):
        assert found["X0"][1]["ad"] == pytest.approx(9e-12, rel=1e-6, abs=0)
        assert found["X0"][1]["as"] == pytest.approx(12e-12, rel=1e-6, abs=0)


def test_different_gate_bulk_model_or_size_stay_apart():
    text = merge(cell(finger("X0", "d", "g", "s", "b", 1, 1),
                      finger("X1", "d", "s", "s", "b", 1, 1),
                      finger("X2", "d", "g", "s", "d", 1, 1),
                      finger("X3", "d", "g", "s", "b", 1, 1, model="sg13_hv_nmos"),
                      finger("X4", "d", "g", "s", "b", 1, 1).replace("l=0.5u", "l=1u"),
                      finger("X5", "d", "g", "s", "b", 1, 1)))
    found = devices(text)
    assert sorted(found) == ["X0", "X1", "X2", "X3", "X4"]
    assert found["X0"][1]["ng"] == 2
    assert all(found[name][1]["ng"] == 1 for name in ("X1", "X2", "X3", "X4"))


def test_shorted_dummy_dropped_and_a_dummy_on_another_bulk_kept():
    text = merge(cell(finger("X0", "d", "d", "d", "d", 1, 0),
                      finger("X1", "d", "d", "d", "b", 1, 20),
                      "Cw0 d s 1.5e-15",
                      "X2 d s b rppd l=34u w=1u"))
    found = devices(text)
    assert list(found) == ["X1"]
    assert found["X1"][1]["as"] == pytest.approx(20e-12, rel=1e-6, abs=0)
    assert "Cw0 d s 1.5e-15" in text.splitlines()
    assert "X2 d s b rppd l=34u w=1u" in text.splitlines()


def test_capacitor_fingers_without_source_area_merge():
    # gate load with drain, source and bulk on vss: Magic put the node's diffusion on X0 alone
    text = merge(cell(finger("X0", "b", "g", "b", "b", 3, 400),
                      finger("X1", "b", "g", "b", "b", 3, 0, ps=0),
                      finger("X2", "b", "s", "b", "b", 1, 0, ps=0)))
    found = devices(text)
    assert sorted(found) == ["X0", "X2"]
    assert found["X0"][1]["ng"] == 2
    assert found["X0"][1]["ad"] == pytest.approx(6e-12, rel=1e-6, abs=0)
    assert found["X0"][1]["as"] == pytest.approx(400e-12, rel=1e-6, abs=0)
    assert found["X2"][1]["as"] == 0
    with pytest.raises(MergeError):
        # the same on a working device still fails
        merge(cell(finger("X0", "d", "g", "b", "b", 3, 0, ps=0)))


def test_garbled_or_unmergeable_input_fails():
    with pytest.raises(MergeError):
        merge(cell(finger("X0", "d", "g", "s", "b", 1, 1).replace("w=2u ", "")))
    with pytest.raises(MergeError):
        merge(cell(finger("X0", "d", "g", "s", "b", 1, 1).replace("l=0.5u", "l=half")))
    with pytest.raises(MergeError):
        # a working finger with no source area would take the kit's default area
        merge(cell(finger("X0", "d", "g", "s", "b", 1, 0)))
    with pytest.raises(MergeError):
        merge(cell(finger("X0", "d", "g", "s", "b", 1, 1) + " m=2"))
    with pytest.raises(MergeError):
        merge(finger("X0", "d", "g", "s", "b", 1, 1) + "\n")
    with pytest.raises(MergeError):
        merge("* test\n.subckt t d g s b\n" + finger("X0", "d", "g", "s", "b", 1, 1) + "\n")


def test_command_refuses_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
