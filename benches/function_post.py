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


def seconds(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+.\deE]+)([fpnum]?)s?", text.lower())
    if match is None:
        raise ValueError(f"cannot read the time {text!r} in the deck")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def check_deck(deck, log):
    """Replica delay and path lead, after refusing runs or records that do not cover the window."""
    stops = [seconds(value) for value in re.findall(r"^\s*tran\s+\S+\s+(\S+)", deck, re.M)]
    records = re.findall(r'^\.model\s+\S+\s+filesource\s*\(file="([^"]+)"', deck, re.M)
    delays = re.findall(r"^\.param\s+replica_delay\s*=\s*(\S+)\s*$", deck, re.M)
    lead = re.search(r"^path_lead_ns = (\S+)$", log, re.M)
    if not stops or len(records) != 3 or len(delays) != 1 or lead is None:
        raise ValueError(f"found {len(stops)} transient runs, {len(records)} of 3 filesource records, "
                         f"{len(delays)} replica delay parameters and {'a' if lead else 'no'} path lead")
    delay = seconds(delays[0])
    if min(stops) < WINDOW[1]:
        raise ValueError(f"a run stops at {min(stops):.6g} s, inside the window that ends at {WINDOW[1]:.6g} s")

    # every record must outlast the runs, the replica's by its delay as well
    for record in records:
        pam5.require_cover(record, max(stops), delay)
    return delay, float(lead.group(1))


def replica_peak_ua(record):
    """Largest signal current asked of one replica pin over the whole cancelling run, either sign."""
    asked = measure.load_wrdata(record)
    if "replica_ua" not in asked:
        raise measure.MeasurementError(f"{record}: no replica_ua column")
    values = np.asarray(asked["replica_ua"], dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"{record}: replica_ua is empty or not finite")
    return float(np.max(np.abs(values)))


def figures(folder):
    delay, lead = check_deck((folder / "run.sp").read_text(), (folder / "run.log").read_text())

    points = int(round((WINDOW[1] - WINDOW[0]) / STEP))
    outputs = {}
    for run in ("far", "echo", "cancel"):
        record = measure.load_wrdata(folder / f"function_{run}.txt")
        outputs[run] = measure.resample(record["time"], record["vout"], WINDOW[0], WINDOW[1], points)

    echo = outputs["echo"] - outputs["far"]
    residual = outputs["cancel"] - outputs["far"]
    return {
        "echo_suppression_db": measure.echo_suppression_db(echo, residual),
        "echo_rms_mv": 1e3 * np.sqrt(np.mean(echo ** 2)),
        "residual_rms_mv": 1e3 * np.sqrt(np.mean(residual ** 2)),
        "far_rms_mv": 1e3 * np.sqrt(np.mean(outputs["far"] ** 2)),
        "replica_peak_ua": replica_peak_ua(folder / "function_cancel.txt"),
        "replica_delay_ns": delay * 1e9,
        "timing_error_ns": delay * 1e9 - lead,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        results = figures(folder)
    except (OSError, ValueError) as error:
        sys.exit(f"function_post: {folder}: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
