"""V/I drains, n-wells, gate lines, make-before-break and output settling at each code change."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from litvane import measure

STEP = 0.1e-9
GATE_ON = 0.3
# the band is 1% of the output's full scale, 2 Vpp differential (1 V peak)
FULL_SCALE = 1.0
SETTLED = 0.01
INTERVAL = 192e-9
PERIOD = 64e-9
# the skewed pin may lead the nominal edge by up to this much
SEARCH = 20e-9

# (change, record, old code, new code, nominal pin edge); codes are written g2 g1 g0
CHANGES = (
    ("111_000", "111000", "111", "000", 128e-9),
    ("000_111", "111000", "000", "111", 320e-9),
    ("001_011", "001011", "001", "011", 128e-9),
    ("011_001", "001011", "011", "001", 320e-9),
    ("011_100", "011100", "011", "100", 128e-9),
    ("100_011", "011100", "100", "011", 320e-9),
    ("011_100_g2_ahead", "011100_skew", "011", "100", 128e-9),
    ("100_011_g2_late", "011100_skew", "100", "011", 320e-9),
)
DRAINS = ("dp", "dn")
# n-wells on signal nodes: attenuator (V/I drains), V/I (tail nodes), followers (outputs)
WELLS = ("dp", "dn", "sp", "sn", "outp", "outn")
UNITS = {"0": 0, "1a": 1, "1b": 1, "2a": 2, "2b": 2, "2c": 2, "2d": 2}
LINES = tuple(f"{kind}{unit}" for unit in UNITS for kind in ("pass", "dump"))
# outputs of the holds, which keep the turning-off lines low
HOLDS = tuple(f"{kind}{bit}" for bit in range(3) for kind in ("late", "inverted_late"))
PROBES = {"vout": "vout", "vdd": "v(vdd)", "outp": "v(outp)", "outn": "v(outn)",
          **{name: f"v({name})" for name in ("g0", "g1", "g2")},
          **{name: f"v(xdut.{name})" for name in ("dp", "dn", "sp", "sn") + LINES},
          **{name: f"v(xdut.xdrive.{name})" for name in HOLDS}}


def column(record, name):
    probe = PROBES[name]
    if probe not in record:
        raise measure.MeasurementError(f"the record holds no {probe}")
    values = np.asarray(record[probe], dtype=float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"{probe} holds nan or inf")
    return values


def extreme(values, label, highest=False):
    """The lowest (or highest) of {name: value}, as (name, value)."""
    if not values:
        raise measure.MeasurementError(f"no {label} to compare")
    pick = max if highest else min
    name = pick(values, key=values.get)
    return name, values[name]


def tiled(held, start, stop, points, period=PERIOD):
    """The held run's second tone period repeated over [start, stop); the first is its settling."""
    samples = int(round(period / STEP))
    reference = measure.resample(held["time"], column(held, "vout"), period, 2 * period, samples)
    grid = start + (stop - start) * np.arange(points) / points
    return np.interp(np.mod(grid, period), STEP * np.arange(samples), reference, period=period)


def change_figures(record, held, old, new, nominal, interval=INTERVAL, band=SETTLED * FULL_SCALE):
    """Figures of one change in record, against held, two tone periods at the new code."""
    time = np.asarray(record["time"], dtype=float)
    changed = [bit for bit in range(3) if old[2 - bit] != new[2 - bit]]
    if not changed:
        raise measure.MeasurementError(f"{old} to {new} changes no bit")
    half = 0.5 * np.max(column(record, "vdd"))
    start = min(measure.crossing_time(time, column(record, f"g{bit}"), half, rising=new[2 - bit] == "1",
                                      start=nominal - SEARCH) for bit in changed)
    stop = nominal + interval - 1e-9
    if time[-1] < stop:
        raise measure.MeasurementError(f"the record ends at {time[-1]:.4g} s, before {stop:.4g} s")
    inside = (time >= start) & (time <= stop)

    figures = {
        "drain": extreme({name: np.min(column(record, name)[inside]) for name in DRAINS}, "drains"),
        "well": extreme({name: np.min(column(record, name)[inside]) for name in WELLS}, "wells"),
        "line": extreme({name: np.min(column(record, name)[inside]) for name in LINES}, "lines"),
        "line_high": extreme({name: np.max((column(record, name) - column(record, "vdd"))[inside])
                              for name in LINES}, "lines", highest=True),
        "hold": extreme({name: np.min(column(record, name)[inside]) for name in HOLDS}, "holds"),
    }

    # every unit pair of a changed bit hands over between its pass and dump lines
    figures["overlap"] = extreme({unit: measure.switch_overlap(time, column(record, f"pass{unit}"),
                                                               column(record, f"dump{unit}"), GATE_ON, start, stop)
                                  for unit, bit in UNITS.items() if bit in changed}, "unit pairs")

    points = int(round((stop - start) / STEP))
    grid = start + (stop - start) * np.arange(points) / points
    difference = (measure.resample(time, column(record, "vout"), start, stop, points)
                  - tiled(held, start, stop, points))
    figures["glitch"] = float(np.max(np.abs(difference)))
    figures["settle"] = measure.settle_time(grid, difference, start, band, final=0.0)
    return figures


# summary figure: (key, name, scale, highest)
SUMMARY = (
    ("drain", "drain_min_v", 1.0, False),
    ("well", "well_min_v", 1.0, False),
    ("line", "line_min_v", 1.0, False),
    ("line_high", "line_over_vdd_v", 1.0, True),
    ("hold", "hold_min_v", 1.0, False),
    ("overlap", "overlap_min_ns", 1e9, False),
    ("settle", "settle_ns", 1e9, True),
)


def value(figure):
    return figure[1] if isinstance(figure, tuple) else figure


def summary(per_change):
    """The worst of each summary figure over the changes, as {name: (value, change, where)}."""
    result = {}
    for key, name, scale, highest in SUMMARY:
        change, worst = extreme({change: value(figures[key]) for change, figures in per_change.items()},
                                "changes", highest)
        figure = per_change[change][key]
        result[name] = (scale * worst, change, figure[0] if isinstance(figure, tuple) else "")
    return result


def main(folder):
    folder = Path(folder)
    per_change = {}
    records, helds = {}, {}
    for change, record_name, old, new, nominal in CHANGES:
        if record_name not in records:
            records[record_name] = measure.load_wrdata(folder / f"code_change_{record_name}.txt")
        if new not in helds:
            helds[new] = measure.load_wrdata(folder / f"code_change_held_{new}.txt")
        per_change[change] = change_figures(records[record_name], helds[new], old, new, nominal)

    for change, figures in per_change.items():
        print(f"drain_min_{change}_v = {value(figures['drain']):.4f}")
        print(f"line_min_{change}_v = {value(figures['line']):.4f}")
        print(f"hold_min_{change}_v = {value(figures['hold']):.4f}")
        print(f"overlap_{change}_ns = {1e9 * value(figures['overlap']):.2f}")
        print(f"glitch_{change}_mv = {1e3 * figures['glitch']:.1f}")
        print(f"settle_{change}_ns = {1e9 * figures['settle']:.2f}")
    for name, (worst, change, where) in summary(per_change).items():
        print(f"{name} = {worst:.4f}")
        print(f"# {name}: {change} {where}".rstrip())


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasurementError as error:
        sys.exit(f"code_change_post: {error}")
