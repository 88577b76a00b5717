"""Echo suppression of the function bench: echo and residual against the far-end-only run."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from litvane import measure

# the burst starts at 1 us; skip its first echoes' settling, stop before the record ends
WINDOW = (1.3e-6, 3.035e-6)
STEP = 0.25e-9

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
points = int(round((WINDOW[1] - WINDOW[0]) / STEP))
outputs = {}
for run in ("far", "echo", "cancel"):
    record = measure.load_wrdata(folder / f"function_{run}.txt")
    outputs[run] = measure.resample(record["time"], record["vout"], WINDOW[0], WINDOW[1], points)

echo = outputs["echo"] - outputs["far"]
residual = outputs["cancel"] - outputs["far"]
print(f"echo_suppression_db = {measure.echo_suppression_db(echo, residual):.3f}")
print(f"echo_rms_mv = {1e3 * np.sqrt(np.mean(echo ** 2)):.3f}")
print(f"residual_rms_mv = {1e3 * np.sqrt(np.mean(residual ** 2)):.3f}")
print(f"far_rms_mv = {1e3 * np.sqrt(np.mean(outputs['far'] ** 2)):.3f}")
