"""Settling after enable, and the fold nodes while disabled, from the startup bench's record."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from litvane import measure

TOLERANCE = 0.01
# the fold clamps settle within some 20 ns of enable falling
CLAMP_DELAY = 100e-9

record = measure.load_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt")
time, enable = record["time"], record["en"]
half = 0.5 * np.max(enable)
enable_off = measure.crossing_time(time, enable, half, rising=False)
enable_on = measure.crossing_time(time, enable, half, rising=True, start=enable_off)

settle = {}
for name in ("outp", "outn", "tailp", "tailn"):
    final = record[name][-1]
    settle[name] = measure.settle_time(time, record[name], enable_on, TOLERANCE * abs(final))
    print(f"settle_{name}_ns = {1e9 * settle[name]:.2f}")
print(f"settle_ns = {1e9 * max(settle.values()):.2f}")

# settled disabled state, then the extremes over the whole run, edges included
disabled = (time >= enable_off + CLAMP_DELAY) & (time <= enable_on)
folds = np.concatenate([record["repp"], record["repn"]])
print(f"fold_disabled_max_v = {max(record['repp'][disabled].max(), record['repn'][disabled].max()):.4f}")
print(f"fold_disabled_min_v = {min(record['repp'][disabled].min(), record['repn'][disabled].min()):.4f}")
print(f"fold_min_v = {folds.min():.4f}")
print(f"fold_max_v = {folds.max():.4f}")
