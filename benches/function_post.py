"""Echo suppression of the function bench: echo and residual against the far-end-only run."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from litvane import measure, pam5

# The burst starts at 0.3 us, clear of start-up at every corner. The window skips its first 300 ns, as
# the echoes settle, and holds 217 symbols, because the residual is set by rare peaks.
WINDOW = (0.6e-6, 2.335e-6)
STEP = 0.25e-9

folder = Path(os.environ.get("SIGNOFF_DIR", "."))


def seconds(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+.\deE]+)([fpnum]?)s?", text.lower())
    if match is None:
        sys.exit(f"function_post: cannot read the time {text!r} in the deck")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# every record must outlast the runs, the replica's by its delay as well
deck = (folder / "run.sp").read_text()
log = (folder / "run.log").read_text()
stops = [seconds(value) for value in re.findall(r"^\s*tran\s+\S+\s+(\S+)", deck, re.M)]
records = re.findall(r'^\.model\s+\S+\s+filesource\s*\(file="([^"]+)"', deck, re.M)
delays = re.findall(r"^\.param\s+replica_delay\s*=\s*(\S+)\s*$", deck, re.M)
lead = re.search(r"^path_lead_ns = (\S+)$", log, re.M)
if not stops or len(records) != 3 or len(delays) != 1 or lead is None:
    sys.exit(f"function_post: found {len(stops)} transient runs, {len(records)} of 3 filesource records, "
             f"{len(delays)} replica delay parameters and {'a' if lead else 'no'} path lead in {folder}")
delay = seconds(delays[0])
if max(stops) < WINDOW[1]:
    sys.exit(f"function_post: the runs stop at {max(stops):.6g} s, inside the window that ends at {WINDOW[1]:.6g} s")
for record in records:
    try:
        pam5.require_cover(record, max(stops), delay)
    except ValueError as error:
        sys.exit(f"function_post: {error}")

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
print(f"replica_delay_ns = {delay * 1e9:.3f}")
print(f"timing_error_ns = {delay * 1e9 - float(lead.group(1)):.3f}")
