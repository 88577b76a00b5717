"""Benches that wire the leaf cells themselves carry the top cell's well junctions."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
WELL = re.compile(r"(?m)^(xwell_\w+)\s+(\w+)\s+(\w+)\s+ddnwpsub\s+(.*)$")


def wells(text, ground):
    return {name: (node, size.split()) for name, node, bulk, size in WELL.findall(text) if bulk == ground}


@pytest.mark.parametrize("bench", ["atten_cell.sp", "vi_cell.sp", "atten_dc.sp", "load_thd.sp"])
def test_bench_wells_are_the_top_cells(bench):
    top = wells((ROOT / "cells" / "litvane.spice").read_text(), "vss")
    assert len(top) == 6
    assert wells((ROOT / "benches" / bench).read_text(), "0") == top
