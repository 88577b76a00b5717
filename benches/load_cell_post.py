"""Gap between the up and down DC sweeps of litvane_load, and its transimpedance at the centre."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from litvane import measure

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
up = measure.load_wrdata(folder / "load_up.txt")
down = measure.load_wrdata(folder / "load_down.txt")

# one record that rises and then falls, as sweep_gap expects
current = np.concatenate([up["current"], down["current"][1:]])
vload = np.concatenate([up["vload"], down["vload"][1:]])

print(f"sweep_gap_mv = {1e3 * measure.sweep_gap(current, vload):.6f}")
print(f"transimpedance_kohm = {measure.centre_slope(up['current'], up['vload'], 40e-6) / 1e3:.4f}")
print(f"vload_span_v = {vload.max() - vload.min():.4f}")
