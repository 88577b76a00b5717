"""Gap between the up and down passes of the load_dc sweep, and its transfer slope."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from litvane import measure

record = measure.load_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "load_dc.txt")
current, vout, vload = record["idiff"], record["vout"], record["vload"]

print(f"hysteresis_mv = {1e3 * measure.sweep_gap(current, vout):.4f}")
print(f"hysteresis_load_mv = {1e3 * measure.sweep_gap(current, vload):.4f}")

# small-signal transimpedance at the centre, and the swing reached
centre = np.abs(current) < 20e-6
slope = np.polyfit(current[centre], vout[centre], 1)[0]
print(f"transimpedance_kohm = {slope / 1e3:.4f}")
print(f"vout_span_v = {vout.max() - vout.min():.4f}")
