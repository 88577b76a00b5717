"""Saturation margin of every MOS device at full swing, from the records of the margins bench."""
import fnmatch
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
from litvane import measure
import margins_deck

# First match wins. None marks a steering switch, which is on or off with its gate line.
ROLES = (
    ("xbias.xmeni*", "enable inverter", False),
    ("xbias.xmepi*", "enable inverter", False),
    ("xbias.xmrefoff", "reference off switch", False),
    ("xbias.xmclamp*", "fold clamp switch", False),
    ("xbias.xmpoff", "tail line off switch", False),
    ("xbias.xmfoff", "follower line off switch", False),
    ("xbias.xmcgoff", "common-gate line off switch", False),
    ("xbias.xmcas*off", "cascode line off switch", False),
    ("xbias.xmcasprefoff", "cascode line off switch", False),
    ("xbias.xmhold*", "power-down hold", False),
    ("xbias.xmcasc?", "reference leg cascode", True),
    ("xbias.xmcgcasc", "common-gate line cascode", True),
    ("xbias.xmcaspleg", "cascode bias leg", True),
    ("xbias.xmcas?rep", "cascode bias cascode diode", True),
    ("xbias.xmcas?ref", "cascode bias diode", True),
    ("xbias.xmcasnsrc", "cascode bias source", True),
    ("xbias.xmref", "reference diode", True),
    ("xbias.xmsink*", "fold sink", True),
    ("xbias.xmleg1", "tail line leg", True),
    ("xbias.xmpref", "tail line diode", True),
    ("xbias.xmtail*", "V/I tail", True),
    ("xbias.xmleg2", "follower line leg", True),
    ("xbias.xmfref", "follower line diode", True),
    ("xbias.xmcgsrc", "common-gate line source", True),
    ("xbias.xmcgrep", "common-gate replica diode", True),
    ("xbias.xmswrep", "switch replica diode", True),
    ("xvi.xmi*", "V/I input", True),
    ("xvi.xms*", "linearizing, triode", False),
    ("xdrive.xpre*", "predriver inverter", False),
    ("xdrive.x*.xload", "slot or hold load", False),
    ("xdrive.x*.x?_slow", "slot or hold starved inverter", False),
    ("xdrive.xhold*", "hold output inverter", False),
    ("xdrive.xpair*.xdown_*", "line pull-down", False),
    ("xdrive.xpair*.xswitch", "line pull-up switch", False),
    ("xdrive.xpair*.xstarve", "line pull-up, always on", False),
    ("xdrive.xpair*.xboost", "line booster", False),
    ("xdrive.xpair*.xsense_*", "line sense inverter", False),
    ("xdrive.*", "slot or pair inverter", False),
    ("xatten.x*.xpass", "steering pass", None),
    ("xatten.x*.xdump*", "steering dump", None),
    ("xsum.xmcg*", "common gate", True),
    ("xload.xmd*", "load diode", True),
    ("xload.xmx*", "load cross pair", True),
    ("xsf.xmf*", "follower", True),
    ("xsf.xmb*", "follower source", True),
)
# a line per unit pair: pass0, pass1a, pass1b, pass2a .. pass2d and their dump lines
STEERING_LINE = re.compile(r"(pass|dump)(\d)[a-d]?")


def role(device):
    for pattern, name, saturated in ROLES:
        if fnmatch.fnmatchcase(device.path, pattern):
            return name, saturated
    # a device added to a cell since this list was written is held to saturation
    return "unlisted", True


def steering_on(gate, bits):
    """A steering switch conducts while its gate line is low, which the line's gain bit decides."""
    if gate == "vss":
        return True
    if gate == "vdd":
        return False
    line = STEERING_LINE.fullmatch(gate)
    if not line or int(line[2]) >= len(bits):
        raise measure.MeasurementError(f"steering switch gate on an unknown line {gate!r}")
    bit = bool(bits[int(line[2])])
    return bit if line[1] == "pass" else not bit


def load_run(folder, run, devices):
    """{device path: (time, vds, vdss, ids)} from the records of one transient."""
    files = sorted(folder.glob(f"margins_{run}_[0-9]*.txt"))
    if not files:
        raise measure.MeasurementError(f"{folder}: no records of the {run} transient")
    columns, time = {}, None
    for path in files:
        record = measure.load_wrdata(path)
        if time is None:
            time = record["time"]
        elif record["time"].size != time.size or np.any(record["time"] != time):
            raise measure.MeasurementError(f"{path}: time points differ from {files[0].name}")
        columns.update(record)

    expected = {device.vector(quantity) for device in devices for quantity in margins_deck.QUANTITIES}
    missing = sorted(expected - set(columns))
    extra = sorted(set(columns) - expected - {"time"})
    if missing or extra:
        raise measure.MeasurementError(
            f"the {run} records do not match the cells ({len(missing)} vectors missing, "
            f"{len(extra)} unknown, first {(missing + extra)[0]}); rerun tools/margins_deck.py")
    return {device.path: (time, *(columns[device.vector(quantity)] for quantity in margins_deck.QUANTITIES))
            for device in devices}


folder = Path(os.environ.get("SIGNOFF_DIR", "."))
devices = margins_deck.devices(ROOT / "cells")
labels = {run: label for run, label, _, _ in margins_deck.RUNS}
window = margins_deck.MEASURE_PERIODS / margins_deck.TONE_HZ

# worst point of every device in every transient
results = {device.path: {} for device in devices}
for run, _, _, bits in margins_deck.RUNS:
    records = load_run(folder, run, devices)
    for device in devices:
        time, vds, vdss, ids = records[device.path]
        _, saturated = role(device)
        if saturated is None:
            saturated = steering_on(device.nets[1], bits)
        margin, current, _ = measure.saturation_margin(time, vds, vdss, ids, time[-1] - window)
        results[device.path][run] = (margin, current, saturated)

    swing = measure.load_wrdata(folder / f"margins_{run}_swing.txt")
    for vector in ("vin", "vout"):
        amplitude = measure.fundamental_amplitude(swing["time"], swing[vector], margins_deck.TONE_HZ)
        print(f"{vector}_pp_{run} = {2 * amplitude:.4f}")

# one figure per device, from the transients in which it should be saturated
figures = {}
for device in devices:
    runs = results[device.path]
    held = [run for run, (_, _, saturated) in runs.items() if saturated]
    worst = min(held or runs, key=lambda run: runs[run][0])
    figures[device.path] = (runs[worst][0], worst, bool(held))
    print(f"margin_{device.path.replace('.', '_')}_mv = {1e3 * runs[worst][0]:.1f}")

saturated = {path: margin for path, (margin, _, held) in figures.items() if held}
worst_path, worst_value = measure.worst_margin(saturated)
worst_device = next(device for device in devices if device.path == worst_path)
print(f"worst_margin_mv = {1e3 * worst_value:.1f}")
print(f"# worst: {worst_path} {1e3 * worst_value:.1f} mV "
      f"({role(worst_device)[0]}, {labels[figures[worst_path][1]]})")

# table, saturated devices from the worst up, then the rest in netlist order
corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
header = f"{'device':28} {'role':28}"
for label in labels.values():
    header += f" {label + ' mV':>16} {'|ids| uA':>10}"
header += f" {'figure mV':>10}"


def row(device):
    text = f"{device.path:28} {role(device)[0]:28}"
    for margin, current, saturated in results[device.path].values():
        text += f" {1e3 * margin:15.1f}{' ' if saturated else '*'} {1e6 * current:10.2f}"
    return text + f" {1e3 * figures[device.path][0]:10.1f}"


held = sorted((device for device in devices if figures[device.path][2]), key=lambda device: figures[device.path][0])
lines = [f"Saturation margin |vds| - |vdss| over the last {margins_deck.MEASURE_PERIODS} periods, {corner}",
         "An asterisk marks a transient in which the device is off or meant to be in triode.", "", header]
lines += [row(device) for device in held]
lines += ["", "Off switches and triode devices, listed only", header]
lines += [row(device) for device in devices if not figures[device.path][2]]
(folder / "margins.txt").write_text("\n".join(lines) + "\n")
