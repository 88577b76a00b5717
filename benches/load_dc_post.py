"""Gap between the up and down DC sweeps of load_dc, and the replica port's transimpedance."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from litvane import measure

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
up = measure.load_wrdata(folder / "load_dc_up.txt")
down = measure.load_wrdata(folder / "load_dc_down.txt")

# one record that rises and then falls, as sweep_gap expects
current = np.concatenate([up["idiff"], down["idiff"][1:]])
vout = np.concatenate([up["vout"], down["vout"][1:]])
vload = np.concatenate([up["vload"], down["vload"][1:]])

print(f"hysteresis_mv = {1e3 * measure.sweep_gap(current, vout):.4f}")
print(f"hysteresis_load_mv = {1e3 * measure.sweep_gap(current, vload):.4f}")
print(f"transimpedance_kohm = {measure.centre_slope(up['idiff'], up['vout'], 20e-6) / 1e3:.4f}")
print(f"vout_span_v = {vout.max() - vout.min():.4f}")
