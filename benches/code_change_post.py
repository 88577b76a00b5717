"""Gate overlap, output glitch and V/I drain excursion at each gain code change of the code_change bench."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from litvane import measure

TONE_HZ = 15.625e6
SPACING = 1.536e-6
STEP = 0.1e-9
GATE_ON = 0.3
RECOVERED = 0.01
# (old code, new code, time of the change); the change to 001 in between only sets up the next one
CHANGES = [("111", "000", SPACING), ("000", "111", 2 * SPACING), ("001", "011", 4 * SPACING), ("011", "001", 5 * SPACING)]

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
record = measure.load_wrdata(folder / "code_change.txt")
time = record["time"]
half = 0.5 * max(np.max(record[f"g{bit}"]) for bit in range(3))

for old, new, nominal in CHANGES:
    name = f"{old}_{new}"
    # codes are written g2 g1 g0
    changed = [bit for bit in range(3) if old[2 - bit] != new[2 - bit]]
    start = min(measure.crossing_time(time, record[f"g{bit}"], half, rising=new[2 - bit] == "1",
                                      start=nominal - 10e-9) for bit in changed)
    # stop short of the next change's edge
    stop = start + SPACING - 1e-9

    # each changed bit hands its units over between its pass and dump lines
    overlap = min(measure.switch_overlap(time, record[f"pass{bit}"], record[f"dump{bit}"], GATE_ON, start, stop)
                  for bit in changed)
    print(f"overlap_{name}_ns = {1e9 * overlap:.3f}")
    inside = (time >= start) & (time <= stop)
    lowest = min(np.min(record[f"{line}{bit}"][inside]) for bit in changed for line in ("pass", "dump"))
    print(f"line_min_{name}_v = {lowest:.3f}")

    # the reference holds the new code from the start
    reference = measure.load_wrdata(folder / f"code_change_{new}.txt")
    steady = reference["time"] <= stop
    amplitude = measure.fundamental_amplitude(reference["time"][steady], reference["vout"][steady], TONE_HZ)
    points = int(round((stop - start) / STEP))
    grid = start + (stop - start) * np.arange(points) / points
    difference = {}
    for signal in ("vout", "dp", "dn"):
        difference[signal] = (measure.resample(time, record[signal], start, stop, points)
                              - measure.resample(reference["time"], reference[signal], start, stop, points))

    recovery = measure.settle_time(grid, difference["vout"], start, RECOVERED * amplitude, final=0.0)
    print(f"glitch_{name}_mv = {1e3 * np.max(np.abs(difference['vout'])):.3f}")
    print(f"recovery_{name}_ns = {1e9 * recovery:.2f}")
    print(f"amplitude_{name}_mv = {1e3 * amplitude:.2f}")

    for side in ("dp", "dn"):
        print(f"drain_{side}_min_{name}_v = {np.min(record[side][inside]):.4f}")
        print(f"drain_{side}_excursion_{name}_mv = {1e3 * np.max(np.abs(difference[side])):.2f}")
