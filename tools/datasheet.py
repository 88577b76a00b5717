"""Runs the datasheet benches and writes doc/datasheet.md with its curves."""
import argparse
import math
import os
import re
import subprocess
import sys
import textwrap
import threading
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import gdstk
import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from litvane import measure, pam5
from litvane.model import Model

CONFIG = "sweeps/datasheet.toml"
SIGNOFF_CONFIG = "signoff/litvane.toml"
OUT = Path("build/datasheet")
DOC = Path("doc")
GDS = Path("build/gds")

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
CORNER_TERMS = {
    "tt": ("tt", 3.3, 27, "typical"),
    "ss_cold": ("ss", 3.0, 0, "wcs"),
    "ss_hot": ("ss", 3.0, 85, "wcs"),
    "ff_cold": ("ff", 3.6, 0, "bcs"),
}
# gain pins g2 g1 g0
CODES = ("000", "001", "010", "011", "100", "101", "110", "111")
MAIN_CODES = {"000": "-6 dB", "001": "0 dB", "011": "+6 dB", "111": "+12 dB"}
AMPLITUDES = ("0.5", "1", "1.5", "2", "2.25", "2.5")
SAMPLES = 10
TONE_HZ = 15.625e6
PAM5_NYQUIST_HZ = 62.5e6
CORE_CELLS = ("litvane_bias", "litvane_vi", "litvane_atten", "litvane_atten_drive", "litvane_sum", "litvane_load", "litvane_sf")

# "name = number", and ngspice's .meas lines, which add the window (from= ... to= ...) or the point (at= ...)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                    r"(?:\s+(?:from|to|at)=\s*[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)*\s*$")


class DatasheetError(RuntimeError):
    """A run that is missing, failed or left a record that cannot be read."""


# Runs

@dataclass(frozen=True)
class Run:
    name: str
    bench: str
    corners: tuple
    options: tuple = ()
    config: str = CONFIG
    cores: int = 1

    @property
    def netlist(self):
        if self.bench == "model":
            return "model"
        return "schematic" if "--schematic" in self.options else "extracted cells"

    def folder(self, sub):
        return ROOT / OUT / self.name / "spec" / self.bench / sub

    def source(self, corners=None):
        """How a table or figure names this run."""
        words = [f"{self.bench} bench of {self.config}", ", ".join(corners or self.corners)]
        if "--samples" in self.options:
            words.append(f"{self.options[self.options.index('--samples') + 1]} mismatch samples")
        if self.bench == "ds_thd":
            words.append(f"source amplitudes {AMPLITUDES[0]} to {AMPLITUDES[-1]} Vpp")
        words.append(self.netlist)
        return ", ".join(words)

    def simulate(self, cores):
        command = ["signoff", "sim", self.config, self.bench, "--corner", ",".join(self.corners),
                   "-j", str(cores), "--out", str(OUT / self.name), *self.options]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (ROOT / OUT / f"{self.name}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
        return result.returncode


# longest first, so that they start first
RUNS = {run.name: run for run in (
    Run("ds_code", "ds_code", ("tt",)),
    Run("thd_mismatch", "thd", ("ss_hot",), ("--samples", str(SAMPLES)), cores=5),
    Run("ds_thd", "ds_thd", ("ss_hot",), ("--at", "vpp=" + ",".join(AMPLITUDES)), cores=3),
    Run("model", "model", CORNERS, cores=4),
    Run("function", "function", ("tt",), config=SIGNOFF_CONFIG),
    Run("startup", "startup", ("tt", "ss_hot"), cores=2),
    Run("power", "power", CORNERS),
    Run("ds_psrr_mismatch", "ds_psrr", ("tt", "ss_hot"), ("--samples", str(SAMPLES)), cores=2),
    Run("ds_psrr", "ds_psrr", ("tt", "ss_hot"), cores=2),
    Run("ds_ac", "ds_ac", ("tt", "ss_hot", "ff_cold"), cores=3),
    Run("ds_replica", "ds_replica", ("tt", "ss_hot"), cores=2),
    Run("ds_noise", "ds_noise", ("tt",)),
    Run("ds_off", "ds_off", CORNERS, cores=2),
    Run("ds_op", "ds_op", ("tt",), ("--schematic",)),
)}


def simulate(runs, cores):
    """Every run, side by side within the core count; raises on any run that signoff failed."""
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    free = [cores]
    condition = threading.Condition()

    # a run takes what is free, up to its own count, so that a wide run never waits behind narrow ones
    def one(run):
        with condition:
            condition.wait_for(lambda: free[0] > 0)
            need = min(run.cores, free[0])
            free[0] -= need
        try:
            return run.simulate(need)
        finally:
            with condition:
                free[0] += need
                condition.notify_all()

    with ThreadPoolExecutor(len(runs)) as pool:
        codes = list(pool.map(one, runs))
    failed = [f"{run.name} (exit {code}, see {OUT / run.name}.log)" for run, code in zip(runs, codes) if code]
    if failed:
        raise DatasheetError("signoff failed on " + ", ".join(failed))


# Records

def read_figures(folder):
    """{name: value} from the 'name = number' lines of a run's logs; a name printed twice must agree."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run folder")
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"{folder}: holds no run.log, post.log or command.log")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            name, value = match[1], float(match[2])
            if not math.isfinite(value):
                raise DatasheetError(f"{log}: {name} is {match[2]}")
            if name in figures and figures[name] != value:
                raise DatasheetError(f"{log}: {name} is printed twice, as {figures[name]} and {value}")
            figures[name] = value
    return figures


def figures_of(folder, names, bench=None):
    """The named figures of one run folder; a command bench may print them as BENCH.NAME."""
    figures = read_figures(folder)
    found, missing = {}, []
    for name in names:
        if name in figures:
            found[name] = figures[name]
        elif bench and f"{bench}.{name}" in figures:
            found[name] = figures[f"{bench}.{name}"]
        else:
            missing.append(name)
    if missing:
        raise DatasheetError(f"{folder}: {', '.join(missing)} not printed (see its logs)")
    return found


def record(folder, name):
    try:
        return measure.load_wrdata(Path(folder) / name)
    except measure.MeasurementError as error:
        raise DatasheetError(str(error)) from None


def sample_folders(parent, corner, count=SAMPLES):
    """The folders of a mismatch run at one corner, in sample order, all of them present."""
    numbered = {}
    for folder in parent.glob(f"{corner}_sample_*"):
        suffix = folder.name.rsplit("_", 1)[1]
        if suffix.isdigit():
            numbered[int(suffix)] = folder
    if sorted(numbered) != list(range(1, count + 1)):
        raise DatasheetError(f"{parent}: expected samples 1 to {count} at {corner}, found {sorted(numbered)}")
    return [numbered[index] for index in sorted(numbered)]


def amplitude_folders(parent, corner, amplitudes=AMPLITUDES):
    """{amplitude: folder} of a run swept with --at vpp=..., every amplitude present."""
    found = {}
    for folder in parent.glob(f"{corner}_vpp_*"):
        try:
            found[float(folder.name[len(corner) + 5:])] = folder
        except ValueError:
            continue
    wanted = [float(value) for value in amplitudes]
    missing = [value for value in wanted if value not in found]
    if missing:
        raise DatasheetError(f"{parent}: no run at vpp = {', '.join(f'{value:g}' for value in missing)}")
    return {value: found[value] for value in wanted}


def read_raw(path):
    """Names and columns of a real ngspice ASCII raw file; names may repeat, as noise generators' do."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    for line in lines:
        if line.startswith(("Variables:", "Values:")):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise DatasheetError(f"{path}: no Variables section")
    if header.get("Flags") != "real":
        raise DatasheetError(f"{path}: flags {header.get('Flags')!r}, expected a real plot in ASCII")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        start = lines.index("Variables:")
        values = lines.index("Values:")
    except (KeyError, ValueError):
        raise DatasheetError(f"{path}: header lacks the variable or point count, or a section") from None

    names = []
    for line in lines[start + 1:start + 1 + count]:
        fields = line.split("\t")
        if len(fields) < 3:
            raise DatasheetError(f"{path}: garbled variable line {line!r}")
        names.append(fields[2])
    if len(names) != count or start + 1 + count != values:
        raise DatasheetError(f"{path}: {len(names)} variables listed, header says {count}")

    tokens = " ".join(lines[values + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise DatasheetError(f"{path}: {len(tokens)} values, expected {points} points of {count} variables")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise DatasheetError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)) or not np.all(np.isfinite(table)):
        raise DatasheetError(f"{path}: point numbers out of order, or a value is nan or inf")
    return names, table[:, 1:]


# Measurements

def _curve(x, y, label):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.shape != x.shape or x.size < 3:
        raise DatasheetError(f"{label}: need two equal one-dimensional records of at least 3 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise DatasheetError(f"{label}: record holds nan or inf")
    if np.any(np.diff(x) <= 0):
        raise DatasheetError(f"{label}: sweep is not strictly increasing")
    return x, y


def bandwidth_hz(frequency, gain_db):
    """Where the gain first falls 3 dB below its value at the lowest frequency, interpolated on log frequency."""
    frequency, gain_db = _curve(frequency, gain_db, "gain")
    if frequency[0] <= 0:
        raise DatasheetError("gain: frequencies must be positive")
    target = gain_db[0] - 3.0
    below = np.flatnonzero(gain_db < target)
    if below.size == 0:
        raise DatasheetError(f"gain never falls 3 dB below {gain_db[0]:.3f} dB up to {frequency[-1]:.4g} Hz")
    index = below[0]
    share = (gain_db[index - 1] - target) / (gain_db[index - 1] - gain_db[index])
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    return float(10 ** (low + share * (high - low)))


def peaking_db(frequency, gain_db):
    """Largest rise of the gain above its value at the lowest frequency, 0 for a curve that only falls."""
    frequency, gain_db = _curve(frequency, gain_db, "gain")
    return float(max(0.0, np.max(gain_db) - gain_db[0]))


def group_delay_s(frequency, phase_deg):
    """-d(phase)/d(omega) at every point, from a continuous phase in degrees."""
    frequency, phase_deg = _curve(frequency, phase_deg, "phase")
    if np.any(np.abs(np.diff(phase_deg)) > 90.0):
        raise DatasheetError("phase jumps by more than 90 degrees between points; write it continuous (cph)")
    return -np.gradient(np.radians(phase_deg), 2 * np.pi * frequency)


def rejection_db(signal_gain, supply_gain):
    """Signal gain over supply gain, both linear magnitudes, in dB."""
    for label, value in (("signal gain", signal_gain), ("supply gain", supply_gain)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"{label} is not a finite number: {value!r}")
        if value <= 0:
            raise DatasheetError(f"{label} must be a positive magnitude, got {value!r}")
    return 20.0 * math.log10(signal_gain / supply_gain)


def compression_range(current, output, drop_db=1.0):
    """Inputs below and above zero at which the incremental gain has fallen drop_db below its value at zero."""
    current, output = _curve(current, output, "transfer")
    if not current[0] < 0 < current[-1]:
        raise DatasheetError("transfer: sweep does not span zero")
    slope = np.gradient(output, current)
    centre = float(np.interp(0.0, current, slope))
    if centre == 0.0:
        raise DatasheetError("transfer: no gain at zero")
    ratio = slope / centre
    limit = 10 ** (-drop_db / 20)

    ends = []
    for side in (current < 0, current > 0):
        indices = np.flatnonzero(side)
        # walk outward from zero
        indices = indices[::-1] if current[indices[0]] < 0 else indices
        fallen = [k for k in indices if ratio[k] < limit]
        if not fallen:
            raise DatasheetError(f"transfer: gain stays within {drop_db} dB up to {current[indices[-1]]:.4g}")
        outer = fallen[0]
        inner = outer + 1 if current[outer] < 0 else outer - 1
        share = (ratio[inner] - limit) / (ratio[inner] - ratio[outer])
        ends.append(float(current[inner] + share * (current[outer] - current[inner])))
    return ends[0], ends[1]


def code_glitch(changed, held, start, stop, step=0.1e-9, settled=0.01):
    """Largest output difference between a run that changes code at start and one held at the new code,
    the time until it stays within settled times the tone amplitude, and that amplitude.

    changed and held are (time, output) pairs; the tone amplitude is taken from held up to stop.
    """
    inside = held[0] <= stop
    try:
        amplitude = measure.fundamental_amplitude(held[0][inside], held[1][inside], TONE_HZ)
        points = int(round((stop - start) / step))
        grid = start + (stop - start) * np.arange(points) / points
        difference = (measure.resample(*changed, start, stop, points)
                      - measure.resample(*held, start, stop, points))
        recovery = measure.settle_time(grid, difference, start, settled * amplitude, final=0.0)
    except measure.MeasurementError as error:
        raise DatasheetError(f"code change at {start:.4g} s: {error}") from None
    return float(np.max(np.abs(difference))), recovery, amplitude


# noise groups: instance under xdut, or bench element
BLOCKS = {
    "xvi": "V/I (litvane_vi)",
    "xatten": "attenuator (litvane_atten)",
    "xsum": "common gate (litvane_sum)",
    "xload": "load (litvane_load)",
    "xsf": "followers (litvane_sf)",
    "xbias": "bias (litvane_bias)",
    "xdrive": "line drivers (litvane_atten_drive)",
}
# the top cell's n-well junctions on signal nodes (xwell_dp and so on)
WELL_PREFIX = "xwell_"
WELL_GROUP = "n-well junctions (litvane)"
SOURCE_RESISTORS = ("rsrcp", "rsrcn")
SOURCE_GROUP = "50 ohm source resistors"
BENCH_GROUP = "bench (1 Mohm replica and reference shunts)"


def noise_groups(names, table, tolerance=0.01):
    """Frequency, total output noise density, and {group: density} and {device: density} at the output.

    A device's own total is the one name that its generators extend (with '_' or ' '), so only those
    are summed. The groups must add up, in power, to ngspice's total within tolerance.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != len(names):
        raise DatasheetError("noise: table does not match its names")
    for needed in ("frequency", "onoise_spectrum"):
        if names.count(needed) != 1:
            raise DatasheetError(f"noise: {needed} appears {names.count(needed)} times, expected once")
    frequency = table[:, names.index("frequency")]
    total = table[:, names.index("onoise_spectrum")]

    generators = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    groups, devices = {}, {}
    for column, name in enumerate(names):
        if name not in generators:
            continue
        if any(name[:cut] in generators for cut in range(len(name)) if name[cut] in "_ "):
            continue
        # flattened names read LETTER.xdut.BLOCK...DEVICE.MODEL
        parts = name[len("onoise_"):].split(".")
        if len(parts) == 1:
            group, device = (SOURCE_GROUP if parts[0] in SOURCE_RESISTORS else BENCH_GROUP), parts[0]
        elif len(parts) >= 4 and parts[1] == "xdut" and parts[2] in BLOCKS:
            group, device = BLOCKS[parts[2]], ".".join(parts[1:-1])
        elif len(parts) >= 4 and parts[1] == "xdut" and parts[2].startswith(WELL_PREFIX):
            group, device = WELL_GROUP, ".".join(parts[1:-1])
        else:
            raise DatasheetError(f"noise: no group holds {name}")
        power = table[:, column] ** 2
        groups[group] = groups.get(group, 0.0) + power
        devices[device] = devices.get(device, 0.0) + power
    if not groups:
        raise DatasheetError("noise: no generator in the record (run noise with a summary count)")

    if np.any(total <= 0):
        raise DatasheetError("noise: total is not positive")
    error = np.max(np.abs(sum(groups.values()) / total ** 2 - 1.0))
    if not error <= tolerance:
        raise DatasheetError(f"noise: the generators add up to the total only within {100 * error:.2f}% of its power")
    return (frequency, total, {group: np.sqrt(power) for group, power in groups.items()},
            {device: np.sqrt(power) for device, power in devices.items()})


def cell_areas(folder=ROOT / GDS):
    """{cell: (width, height)} in um of the drawn cells' top cells."""
    sizes = {}
    for name in CORE_CELLS:
        path = Path(folder) / f"{name}.gds"
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file (make layout)")
        tops = gdstk.read_gds(path).top_level()
        if len(tops) != 1 or tops[0].bounding_box() is None:
            raise DatasheetError(f"{path}: expected one top cell with shapes, found {len(tops)} top cells")
        (x0, y0), (x1, y1) = tops[0].bounding_box()
        sizes[name] = (x1 - x0, y1 - y0)
    return sizes


# Figures

# figures wait here until every section has been read, so that a failed run leaves the old curves alone
PENDING = []


def save(figure, name, source):
    width = int(18 * figure.get_figwidth())
    figure.text(0.01, 0.01, textwrap.fill(f"tools/datasheet.py from the {source}", width), fontsize=7, color="0.35")
    PENDING.append((figure, name, source))


def flush(keep):
    while PENDING:
        figure, name, source = PENDING.pop()
        if keep:
            figure.savefig(ROOT / DOC / name, dpi=100,
                           metadata={"Software": "tools/datasheet.py", "Description": f"Generated from the {source}"})
        plt.close(figure)


def plot_gain(curves, delay, run):
    figure, (left, right) = plt.subplots(1, 2, figsize=(9.6, 3.9), gridspec_kw={"width_ratios": [3, 2]})
    for code in CODES:
        frequency, gain = curves[code]
        label = f"{code}, {MAIN_CODES[code]}" if code in MAIN_CODES else code
        left.semilogx(frequency, gain, label=label, linewidth=1.6 if code in MAIN_CODES else 0.9)
    left.set(xlabel="Hz", ylabel="dB", title="Gain from the source, tt", ylim=(-20, 16))
    left.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=7, ncol=2, title="g2 g1 g0", title_fontsize=7, loc="lower left")
    frequency, seconds = delay
    right.semilogx(frequency, 1e9 * seconds, color="C7")
    right.axvline(PAM5_NYQUIST_HZ, color="0.6", linestyle=":")
    right.set(xlabel="Hz", ylabel="ns", title="Group delay at +12 dB, tt")
    right.grid(True, which="both", alpha=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, "datasheet_gain.png", run.source(("tt",)))


def plot_thd(sweep, spread, runs):
    figure, (left, right) = plt.subplots(1, 2, figsize=(9.6, 3.9), gridspec_kw={"width_ratios": [3, 2]})
    output = [row["vout_pp"] for row in sweep]
    for key, label in (("thd_dbc", "THD"), ("hd2_dbc", "HD2"), ("hd3_dbc", "HD3")):
        left.plot(output, [row[key] for row in sweep], marker="o", label=label)
    left.set(xlabel="differential output, Vpp", ylabel="dBc", title="0 dB code, 15.625 MHz, ss_hot")
    left.grid(True, alpha=0.3)
    left.legend(fontsize=8)
    samples = np.arange(1, len(spread) + 1)
    right.plot(samples, [row["hd2_dbc"] for row in spread], "o", label="HD2")
    right.plot(samples, [row["thd_dbc"] for row in spread], "s", label="THD")
    right.set(xlabel="mismatch sample", ylabel="dBc", title="2 Vpp source, ss_hot")
    right.grid(True, alpha=0.3)
    right.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, "datasheet_thd.png", f"{runs[0].source()}; {runs[1].source()}")


def plot_noise(frequency, total, groups, run):
    figure, axes = plt.subplots(figsize=(8.8, 4.2))
    axes.loglog(frequency, 1e9 * total, color="k", linewidth=2, label="total")
    for group, density in sorted(groups.items(), key=lambda item: -np.interp(10e6, frequency, item[1])):
        axes.loglog(frequency, 1e9 * density, label=group, linewidth=1)
    axes.set(xlabel="Hz", ylabel="nV/rtHz", title="Input-referred noise at +12 dB, tt", ylim=(0.01, 200))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, "datasheet_noise.png", run.source())


def plot_replica(port, transfer, ends, run):
    figure, (left, middle, right) = plt.subplots(1, 3, figsize=(11.2, 3.7))
    frequency = port["frequency"]
    left.semilogx(frequency, port["main_db"] - port["main_db"][0], label="main path A")
    left.semilogx(frequency, port["zt_db"] - port["zt_db"][0], label="replica Z_T")
    left.set(xlabel="Hz", ylabel="dB", title="Relative to 1 MHz, 0 dB code, tt")
    left.legend(fontsize=8)
    middle.semilogx(frequency, port["zt_deg"] - port["main_deg"], color="C2")
    middle.axvline(PAM5_NYQUIST_HZ, color="0.6", linestyle=":")
    middle.set(xlabel="Hz", ylabel="degrees", title="Phase of Z_T less that of A")
    current, slope = transfer
    right.plot(1e6 * current, slope / 1e3, color="C3")
    for end in ends:
        right.axvline(1e6 * end, color="0.6", linestyle=":")
    right.set(xlabel="i_repp - i_repn, uA", ylabel="kOhm", title="Incremental Z_T, tt")
    for axes in (left, middle, right):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, "datasheet_replica.png", run.source(("tt",)))


# Sections

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def source_line(*runs):
    return "Source: " + "; ".join(run if isinstance(run, str) else run.source() for run in runs) + "."


def nominal_gain_db(code):
    return 20 * math.log10((1 + int(code, 2)) / 2)


def section_intro():
    corners = table(("Corner", "Process", "Supply", "Temperature", "rppd, MIM, HBT"),
                    [(name, process, f"{vdd} V", f"{temp} C", passives)
                     for name, (process, vdd, temp, passives) in CORNER_TERMS.items()])
    return f"""# Litvane receive VGA

Litvane is the receive-path variable-gain amplifier of a 1000BASE-T style PHY on IHP SG13G2, built from sg13_hv
MOS, rppd resistors and MIM capacitors on one 3.0 to 3.6 V supply. A linearized PMOS V/I turns the hybrid's
AC-coupled differential signal into current, and a binary current-steering attenuator passes n of its eight
units to the fold nodes. The fold nodes are also the replica pins, so the echo replica's current subtracts
there. An NMOS common-gate pair carries the sum into a diode load with partial cross-coupled feedback, and PMOS
source followers drive the ADC's 1 pF.

Every figure here comes from simulation. "Extracted cells" means that every leaf cell (bias, V/I,
attenuator, line drivers, summing stage, load and followers) is simulated from its extracted layout
(capacitance only), and the routes between them from estimates, because the top cell is not drawn yet. "Schematic" means schematics throughout, and "model" the Python model. The benches
drive the amplifier from 50 ohm sources through 10 nF, load it with 1 pF differential, source 150 uA into
each replica pin through 1 MOhm and 0.3 pF on each pin, and source 50 uA into ibias, unless a section says
otherwise. The corners are those of the specification:

{corners}
"""


def section_pins(run):
    v = figures_of(run.folder("tt"), OP_FIGURES)
    ports = table(("Pin", "Direction", "Function", "DC level at tt"), [
        ("vdd, vss", "supply", "3.0 to 3.6 V", ""),
        ("inp, inn", "input", "2 Vpp differential full scale at the 0 dB code, AC-coupled, biased inside to vdd/3",
         f"{v['v_inp']:.3f} V"),
        ("repp, repn", "current input", "replica DAC, 150 uA DC sourced into each pin plus the echo replica; "
         "the DAC's output capacitance at most 0.3 pF on each pin, with which the rows hold",
         f"{v['v_repp']:.3f} V"),
        ("outp, outn", "output", "2 Vpp differential full scale into 1 pF", f"{v['v_outp']:.3f} V"),
        ("ibias", "current input", "50 uA flowing into the pin", f"{v['v_ibias']:.3f} V"),
        ("en", "input", "CMOS input at vdd levels, so core-voltage logic needs a level shifter; "
         "high turns the bias on; the input common mode stays on when low", "vdd"),
        ("g0, g1, g2", "input", "CMOS inputs at vdd levels, so core-voltage logic needs level shifters; "
         "gain code, n = 1 + g0 + 2 g1 + 4 g2 units of eight", ""),
    ])
    bias = table(("Line or device", "Feeds", "Current at tt", "Level at tt"), [
        ("reference diode (xmref)", "every mirror below", f"{v['i_ref_ua']:.1f} uA", f"ibias {v['v_ibias']:.3f} V"),
        ("tail leg (xmleg1, xmpref)", "PMOS tail line vbp", f"{v['i_tail_leg_ua']:.1f} uA",
         f"vbp {v['v_vbp']:.3f} V"),
        ("V/I tails (xmtailp, xmtailn)", "V/I sources sp, sn", f"{v['i_tailp_ua']:.0f}, {v['i_tailn_ua']:.0f} uA",
         f"sp, sn {v['v_sp']:.3f} V"),
        ("fold sinks (xmsinkp, xmsinkn)", "fold nodes fp = repn, fn = repp",
         f"{v['i_sinkp_ua']:.0f}, {v['i_sinkn_ua']:.0f} uA", f"{v['v_repp']:.3f} V"),
        ("common-gate leg (xmcgsrc, xmcgrep)", "common-gate bias vcg", f"{v['i_cg_leg_ua']:.1f} uA",
         f"vcg {v['v_vcg']:.3f} V"),
        ("switch replica (xmswrep)", "vcg, near the switches' saturation edge only",
         f"{abs(v['i_switch_replica_ua']):.2f} uA", ""),
        ("common-gate pair (xmcgp, xmcgn)", "load nodes lp, ln", f"{v['i_cgp_ua']:.0f}, {v['i_cgn_ua']:.0f} uA",
         f"lp, ln {v['v_lp']:.3f} V"),
        ("follower leg (xmleg2, xmfref)", "follower bias vbf", f"{v['i_follow_leg_ua']:.1f} uA",
         f"vbf {v['v_vbf']:.3f} V"),
        ("follower sources (xmbp, xmbn)", "outputs", f"{v['i_followp_ua']:.0f}, {v['i_follown_ua']:.0f} uA",
         f"outp, outn {v['v_outp']:.3f} V"),
        ("whole amplifier", "vdd", f"{v['i_supply_ua'] / 1e3:.3f} mA", f"{3.3 * v['i_supply_ua'] / 1e3:.2f} mW"),
    ])
    balance = v["i_tailp_ua"] + 150.0 + v["i_cgp_ua"]
    return f"""## Pins and bias

{ports}

The bias cell mirrors the 50 uA reference into every current of the amplifier. Each fold sink carries its
V/I tail, the replica DAC's 150 uA and the common-gate current ({v['i_tailp_ua']:.0f} + 150 + {v['i_cgp_ua']:.0f}
= {balance:.0f} uA against {v['i_sinkp_ua']:.0f} uA). The common-gate bias vcg is set by a replica of the
common-gate device carrying one reference current over rppd, which places the fold nodes. At the 0 dB code
with a quiet input:

{bias}

{source_line(run)}
"""


OP_FIGURES = ("v_inp", "v_repp", "v_outp", "v_ibias", "v_sp", "v_vcg", "v_vbf", "v_vbp", "v_lp",
              "i_supply_ua", "i_ref_ua", "i_tailp_ua", "i_tailn_ua", "i_sinkp_ua", "i_sinkn_ua", "i_cgp_ua",
              "i_cgn_ua", "i_followp_ua", "i_follown_ua", "i_tail_leg_ua", "i_follow_leg_ua", "i_cg_leg_ua",
              "i_switch_replica_ua")


def section_gain(run):
    gains = figures_of(run.folder("tt"), [f"gain_db_c{code}" for code in CODES])
    curves, bandwidths, peaks = {}, {}, {}
    for corner in ("tt", "ss_hot", "ff_cold"):
        for code in CODES:
            data = record(run.folder(corner), f"ds_ac_c{code}")
            frequency, gain = data["frequency"], data["source_db"]
            bandwidths[corner, code] = bandwidth_hz(frequency, gain)
            peaks[corner, code] = peaking_db(frequency, gain)
            if corner == "tt":
                curves[code] = (frequency, gain)
                if code == "111":
                    delay = (frequency, group_delay_s(frequency, data["source_deg"]))
    plot_gain(curves, delay, run)

    rows = []
    for index, code in enumerate(CODES):
        step = gains[f"gain_db_c{code}"] - gains[f"gain_db_c{CODES[index - 1]}"] if index else None
        rows.append((" ".join(code), 1 + int(code, 2), f"{nominal_gain_db(code):+.2f}",
                     f"{gains[f'gain_db_c{code}']:+.2f}", "" if step is None else f"{step:.2f}",
                     *(f"{bandwidths[corner, code] / 1e6:.0f}" for corner in ("tt", "ss_hot", "ff_cold")),
                     f"{peaks['tt', code]:.2f}"))
    codes = table(("g2 g1 g0", "n", "Nominal dB", "Gain at 1 MHz, dB", "Step from the row above, dB",
                   "-3 dB at tt, MHz", "at ss_hot", "at ff_cold", "Peaking at tt, dB"), rows)
    steps = [gains[f"gain_db_c{b}"] - gains[f"gain_db_c{a}"] for a, b in (("000", "001"), ("001", "011"), ("011", "111"))]

    low = min(bandwidths["tt", code] for code in CODES)
    high = max(bandwidths["tt", code] for code in CODES)
    worst_peak = max(peaks.values())

    frequency, seconds = delay
    band = frequency <= PAM5_NYQUIST_HZ
    points = table(("At", "Group delay"), [
        (f"{hertz / 1e6:g} MHz", f"{1e9 * np.interp(hertz, frequency, seconds):.3f} ns")
        for hertz in (1e6, 10e6, PAM5_NYQUIST_HZ, 150e6)
    ] + [("spread from 1 to 62.5 MHz", f"{1e9 * np.ptp(seconds[band]):.3f} ns")])
    return f"""## Gain and bandwidth

The gain pins select n = 1 + g0 + 2 g1 + 4 g2 of the attenuator's eight units, so the gain is close to
20 log10(n/2) dB. The four main codes 000, 001, 011 and 111 give -6, 0, +6 and +12 dB; the others fill in
between. The gain column is taken from the input pins at 1 MHz, as the specification's gain rows are, and the
bandwidth and peaking from the 50 ohm source, as its bandwidth row is.

![Gain against frequency for every code, and the group delay at +12 dB](datasheet_gain.png)

{codes}

The main codes step by {steps[0]:.2f}, {steps[1]:.2f} and {steps[2]:.2f} dB at tt. The bandwidth hardly moves
with the code ({low / 1e6:.0f} to {high / 1e6:.0f} MHz at tt), and no code peaks by more than {worst_peak:.2f} dB
at any of the three corners. The specification bounds the bandwidth at +12 dB, where the group delay at tt is:

{points}

{source_line(run)}
"""


def section_linearity(sweep_run, mismatch_run):
    keys = ("thd_dbc", "hd2_dbc", "hd3_dbc", "vin_pp", "vout_pp")
    sweep = []
    for amplitude, folder in amplitude_folders(sweep_run.folder("ss_hot").parent, "ss_hot").items():
        sweep.append({"vpp": amplitude, **figures_of(folder, keys)})
    spread = [figures_of(folder, keys) for folder in sample_folders(mismatch_run.folder("ss_hot").parent, "ss_hot")]
    plot_thd(sweep, spread, (sweep_run, mismatch_run))

    rows = [(f"{row['vpp']:g}", f"{row['vin_pp']:.3f}", f"{row['vout_pp']:.3f}", f"{row['thd_dbc']:.1f}",
             f"{row['hd2_dbc']:.1f}", f"{row['hd3_dbc']:.1f}") for row in sweep]
    sweep_table = table(("Source, Vpp", "Input pins, Vpp", "Output, Vpp", "THD, dBc", "HD2, dBc", "HD3, dBc"), rows)
    hd2 = np.array([row["hd2_dbc"] for row in spread])
    thd = np.array([row["thd_dbc"] for row in spread])
    spread_table = table(("Over the samples", "Best", "Median", "Worst"), [
        ("HD2, dBc", f"{hd2.min():.1f}", f"{np.median(hd2):.1f}", f"{hd2.max():.1f}"),
        ("THD, dBc", f"{thd.min():.1f}", f"{np.median(thd):.1f}", f"{thd.max():.1f}"),
    ])
    return f"""## Linearity

Distortion is given at ss_hot, the worst corner for THD, at the 0 dB code with a 15.625 MHz tone. The V/I
compresses and the load expands, so their third-order terms partly cancel, and what remains sets the THD.
Without mismatch the amplifier is symmetric, and the second harmonic comes only from the extracted layout's
small imbalance.

![THD, HD2 and HD3 against output amplitude, and over mismatch](datasheet_thd.png)

{sweep_table}

{source_line(sweep_run)}

Mismatch raises HD2. Over {len(spread)} fixed-seed samples of the 2 Vpp run:

{spread_table}

{source_line(mismatch_run)}
"""


def section_noise(run):
    folder = run.folder("tt")
    names, columns = read_raw(folder / "ds_noise.raw")
    frequency, total, groups, devices = noise_groups(names, columns)
    gain = record(folder, "ds_noise_gain")
    if gain["frequency"].size != frequency.size or not np.allclose(gain["frequency"], frequency, rtol=1e-6):
        raise DatasheetError(f"{folder}: the gain and noise runs do not share their frequencies")

    def referred(density):
        return float(1e9 * np.interp(10e6, frequency, density / gain["gain"]))

    plot_noise(frequency, total / gain["gain"], {group: density / gain["gain"] for group, density in groups.items()}, run)
    whole = referred(total)
    rows = [(group, f"{referred(density):.2f}", f"{100 * (referred(density) / whole) ** 2:.1f}%")
            for group, density in sorted(groups.items(), key=lambda item: -referred(item[1]))]
    rows.append(("total", f"{whole:.2f}", "100%"))
    largest = sorted(devices.items(), key=lambda item: -referred(item[1]))[:6]
    device_rows = [(name, f"{referred(density):.2f}", f"{100 * (referred(density) / whole) ** 2:.1f}%")
                   for name, density in largest]
    return f"""## Noise

Each device's output noise from .noise is summed in power by the block it sits in, then referred to the
source through the gain of the same run. The total includes the two 50 ohm source resistors, as the
specification's noise row does.

![Input-referred noise at +12 dB with its contributors](datasheet_noise.png)

{table(("Block", "At 10 MHz, nV/rtHz", "Share of power"), rows)}

The largest single devices at 10 MHz:

{table(("Device", "At 10 MHz, nV/rtHz", "Share of power"), device_rows)}

The total is {1e9 * np.interp(1e6, frequency, total / gain["gain"]):.2f} nV/rtHz at 1 MHz and
{1e9 * np.interp(100e6, frequency, total / gain["gain"]):.2f} nV/rtHz at 100 MHz.

{source_line(run)}
"""


def section_replica(run):
    columns = {}
    for corner in run.corners:
        folder = run.folder(corner)
        main = record(folder, "ds_replica_main")
        port = record(folder, "ds_replica_port")
        if main["frequency"].size != port["frequency"].size or not np.allclose(main["frequency"], port["frequency"]):
            raise DatasheetError(f"{folder}: the main and replica runs do not share their frequencies")
        levels = figures_of(folder, ("repp_v", "repn_v"))
        dc = record(folder, "ds_replica_dc")
        if "i-sweep" not in dc or "vout" not in dc:
            raise DatasheetError(f"{folder}/ds_replica_dc: expected the columns i-sweep and vout")
        # idiff sources into repp and out of repn, so i_repp - i_repn is twice the swept current
        current = 2 * dc["i-sweep"]
        ends = compression_range(current, dc["vout"])
        slope = -np.gradient(dc["vout"], current)
        inside = (current >= ends[0]) & (current <= ends[1])
        rise = 20 * np.log10(np.max(slope[inside]) / np.interp(0.0, current, slope))

        frequency = main["frequency"]
        gain = 10 ** (main["main_db"] / 20)
        zt = 10 ** (port["zt_db"] / 20)
        lead = port["zt_deg"] - main["main_deg"]
        lead_20m = np.interp(20e6, frequency, lead)
        columns[corner] = (
            f"{levels['repp_v']:.3f}, {levels['repn_v']:.3f} V",
            f"{np.interp(1e6, frequency, port['zin_ohm']):.0f} ohm",
            f"{zt[0] / 1e3:.3f} kOhm",
            f"{gain[0]:.3f}",
            f"{1e3 * gain[0] / zt[0]:.3f} mS",
            f"{lead_20m:+.1f} deg ({1e9 * lead_20m / 360 / 20e6:.2f} ns)",
            f"{np.interp(PAM5_NYQUIST_HZ, frequency, lead):+.1f} deg",
            f"{1e6 * ends[0]:.0f} to {1e6 * ends[1]:+.0f} uA",
            f"{rise:.2f} dB",
        )
        if corner == "tt":
            curves = ({"frequency": frequency, "main_db": main["main_db"], "main_deg": main["main_deg"],
                       "zt_db": port["zt_db"], "zt_deg": port["zt_deg"]}, (current, slope), ends)
    plot_replica(*curves, run)

    quantities = ("Pin level, repp and repn", "Input resistance of each pin at 1 MHz", "Z_T at 1 MHz",
                  "A at 1 MHz (0 dB code)", "Replica scale A / Z_T", "Lead of Z_T over A at 20 MHz",
                  "Lead at 62.5 MHz", "Range of i_repp - i_repn, incremental Z_T within 1 dB",
                  "Largest rise of the incremental Z_T within that range")
    rows = [(quantity, *(columns[corner][index] for corner in run.corners))
            for index, quantity in enumerate(quantities)]
    return f"""## Replica port

The replica pins are the fold nodes, so the DAC's current joins the signal current ahead of the common-gate
stage and passes through the same load and followers. At the outputs

out_d = A(code) in_d - Z_T (i_repp - i_repn),

where in_d is the differential source voltage. The DAC sources 150 uA DC into each pin, and the echo replica
rides on top of it. With the port left open the common-gate stage carries that current instead and the gain
changes. To cancel an echo, the DAC's differential current must be the echo voltage times the replica scale
A / Z_T. Z_T does not see the poles of the input side (source, V/I and its drains), so the replica path leads
the main path a little, as the table gives. The range is where the incremental Z_T of the replica current
alone, at DC, stays within 1 dB of its value at zero; the load's expansion first raises it slightly. The
circuit's range is wider than the DAC's, which can swing each pin by no more than its 150 uA DC current, or
300 uA differential. The echo that the port can cancel is therefore about 300 uA times Z_T / A at the hybrid
at the 0 dB code, and the PAM-5 section below gives the largest echo that holds 34 dB at every code.

![Replica transimpedance against the main path, and the replica port's range](datasheet_replica.png)

{table(("At the 0 dB code", *run.corners), rows)}

{source_line(run)}
"""


def section_offset(run, left_out):
    if left_out:
        return LEFT_OUT.format(title="Output offset")
    rows = []
    for corner in run.corners:
        figures = figures_of(run.folder(corner), ("offset_sigma_mv", "offset_sigma_12_mv"), bench="model")
        rows.append((corner, f"{figures['offset_sigma_mv']:.2f}", f"{figures['offset_sigma_12_mv']:.2f}"))
    return f"""## Output offset

Litvane has no offset trim. The table gives one standard deviation of the differential output offset over
mismatch, as the model holds it from sixteen mismatch copies of the amplifier at each code and corner, so each
figure is known to about 18%.

{table(("Corner", "0 dB code, mV", "+12 dB code, mV"), rows)}

{source_line(run)}
"""


def section_supply(nominal, mismatch):
    names = [f"{kind}_{frequency}_c{code}" for kind in ("signal", "supply_diff", "supply_cm")
             for frequency in ("1m", "10m") for code in (0, 12)]
    rows = []
    for corner in nominal.corners:
        base = figures_of(nominal.folder(corner), names)
        samples = [figures_of(folder, names) for folder in sample_folders(mismatch.folder(corner).parent, corner)]
        for code, label in ((0, "0 dB"), (12, "+12 dB")):
            for frequency, hertz in (("1m", "1 MHz"), ("10m", "10 MHz")):
                def key(kind):
                    return f"{kind}_{frequency}_c{code}"
                worst = min(rejection_db(sample[key("signal")], sample[key("supply_diff")]) for sample in samples)
                rows.append((corner, label, hertz,
                             f"{rejection_db(base[key('signal')], base[key('supply_diff')]):.1f}",
                             f"{worst:.1f}", f"{20 * math.log10(base[key('supply_cm')]):+.1f}"))
    header = ("Corner", "Code", "Ripple at", "Rejection, no mismatch, dB", f"Worst of {SAMPLES} samples, dB",
              "Supply to output common mode, dB")
    return f"""## Supply rejection

The rejection is the differential signal gain over the gain from supply ripple to the differential output.
The bias cell's reference legs are cascoded, but the V/I tails, fold sinks and follower sources have no room
for a cascode at 3.0 V, so ripple still reaches their currents. It stays common mode as long as the two
sides match, and only the extracted layout's imbalance and mismatch turn it differential. The outputs' common
mode moves with the supply about one to one, since the diode loads hang from vdd.

{table(header, rows)}

{source_line(nominal, mismatch)}
"""


def section_power(power, off, startup):
    codes = [f"power_c{code}_mw" for code in CODES]
    per_corner = {corner: figures_of(power.folder(corner), codes) for corner in power.corners}
    rows = [(" ".join(code), *(f"{per_corner[corner][f'power_c{code}_mw']:.2f}" for corner in power.corners))
            for code in CODES]
    power_table = table(("g2 g1 g0", *(f"{corner}, mW" for corner in power.corners)), rows)
    off_rows = []
    for corner in off.corners:
        figures = figures_of(off.folder(corner), ("off_supply_ua", "off_repp_v"))
        off_rows.append((corner, f"{figures['off_supply_ua']:.1f}", f"{1e3 * figures['off_repp_v']:.0f}"))
    off_table = table(("Corner", "Supply current, uA", "Replica pins, mV"), off_rows)
    start_rows = []
    for corner in startup.corners:
        figures = figures_of(startup.folder(corner), ("settle_ns", "settle_outp_ns", "settle_tailp_ns"))
        start_rows.append((corner, f"{figures['settle_ns']:.0f}", f"{figures['settle_outp_ns']:.0f}",
                           f"{figures['settle_tailp_ns']:.0f}"))
    start_table = table(("Corner", "Enable to settled (1%), ns", "Outputs, ns", "V/I tails, ns"), start_rows)
    return f"""## Power, power-down and start-up

Supply power at each code, with a quiet input and the replica port at its DC current. The code changes the
current's path, not its size, so power barely moves with the code. The power row holds it at tt only, and the
other corners are given for reference.

{power_table}

{source_line(power)}

With en low the bias lines are pulled off, and the fold clamps hold the replica pins near vss while the
replica DAC keeps sourcing its DC current. The supply then carries the input common-mode divider (about 20 uA
at 3.3 V), which stays on, and leakage:

{off_table}

{source_line(off)}

Start-up is timed from en rising (after 1 us off) until the outputs and the V/I tail currents stay within 1%
of their final values:

{start_table}

{source_line(startup)}
"""


def section_code_change(run):
    folder = run.folder("tt")
    changes = record(folder, "ds_code_changes")
    held = {code: record(folder, f"ds_code_held_{code}") for code in ("000", "111")}
    time, code = changes["time"], changes["code"]
    half = 0.5 * np.max(code)
    rows = []
    for new, rising, nominal, stop in (("000", False, 512e-9, 1023e-9), ("111", True, 1024e-9, 1535e-9)):
        try:
            start = measure.crossing_time(time, code, half, rising=rising, start=nominal - 10e-9)
        except measure.MeasurementError as error:
            raise DatasheetError(f"{folder}/ds_code_changes: {error}") from None
        glitch, recovery, amplitude = code_glitch((time, changes["vout"]), (held[new]["time"], held[new]["vout"]),
                                                  start, stop)
        old = "111" if new == "000" else "000"
        rows.append((f"{old} to {new}", f"{1e3 * amplitude:.0f}", f"{1e3 * glitch:.0f}", f"{1e9 * recovery:.0f}"))
    return f"""## Gain code change

The gain pins may change under signal. The line drivers turn the units on one after another, about 1 ns
apart, so the V/I drains lose one unit's gate charge at a time, and the output passes through the codes in
between. The bench changes all three pins together, through 50 ohm with 1 ns edges, between the lowest and the
highest code, under a quarter-scale 15.625 MHz tone, and compares the output with runs held at the new code.
The glitch is the largest difference and the recovery the time until the difference stays within 1% of the
tone's amplitude at the new code. The code_change rows hold the V/I drains, the wells and the gate lines at
every corner.

{table(("Change", "Tone amplitude at the new code, mV", "Glitch, mV", "Recovery, ns"), rows)}

{source_line(run)}
"""


TIMING_ERRORS_NS = (-0.5, -0.25, 0.0, 0.25, 0.5)


def section_pam5(run, function, left_out):
    if left_out:
        return LEFT_OUT.format(title="PAM-5 SNDR and the replica port")
    names = ("pam5_sndr_db", "pam5_offset_mv", "pam5_sndr_no_offset_db", "pam5_model_db",
             "pam5_transistor_db", "difference_db")
    figures = {corner: figures_of(run.folder(corner), names, bench="model") for corner in run.corners}
    models = {}
    for corner in run.corners:
        path = run.folder(corner) / "model.json"
        try:
            models[corner] = Model.load(path)
        except ValueError as error:
            raise DatasheetError(str(error)) from None
    sndr_rows = [(corner, f"{f['pam5_sndr_db']:.1f}", f"{f['pam5_offset_mv']:+.1f}", f"{f['pam5_sndr_no_offset_db']:.1f}",
                  f"{f['pam5_model_db']:.1f}", f"{f['pam5_transistor_db']:.1f}", f"{f['difference_db']:.1f}")
                 for corner, f in figures.items()]

    codes = (-6, 0, 6, 12)
    folders = echo_records()
    tasks = [(run.folder(corner) / "model.json", code, folders) for code in codes for corner in run.corners]
    with ProcessPoolExecutor(min(JOBS, len(tasks))) as pool:
        echoes = dict(zip(((code, corner) for code in codes for corner in run.corners), pool.map(echo_span, tasks)))
    echo_rows = []
    for code in codes:
        cells = []
        for corner in run.corners:
            low, high, result = echoes[code, corner]
            cells.append("none" if result is None else
                         f"{low:.2f} to {high:.2f} ({result.replica_peak * 1e6:.0f} uA)")
        echo_rows.append((f"{code:+d} dB", *cells))

    timing_rows = []
    for error in TIMING_ERRORS_NS:
        delay = pam5.REPLICA_DELAY + error * 1e-9
        timing_rows.append((f"{error:+.2f} ns", *(f"{pam5.echo_suppression(models[corner], delay=delay):.1f}"
                                                  for corner in run.corners)))
    point = figures_of(function.folder("tt"), ("echo_suppression_db", "timing_error_ns"))
    delay_ns = pam5.REPLICA_DELAY * 1e9
    return f"""## PAM-5 SNDR and the replica port

The model runs a 125 MBd PAM-5 stream with 75/25 partial response and four echoes through the amplifier at the
0 dB code, with each corner's parameters, and cancels the echoes through the replica port with a fixed
four-tap replica of 10-bit coefficients. The specification asks for at least 34 dB. The taps and the ADC
phase are trained at the corner's temperature and supply, and the 34 dB holds with taps so trained, so a PHY
must keep adapting the taps, or retrain them, as the die warms and the supply moves. The record carries one
drawn output offset (a fixed-seed draw from the model's offset spread, entered at the fold nodes so that the
load and the followers turn it into HD2). The comparison runs the first {pam5.COMPARE_SYMBOLS} symbols of the
record with echo and replica through the model and through the transistors alike, without noise in either,
since the devices are silent in transient. Both outputs are sampled at the transistors' best ADC phase, the
SNDR is taken over {pam5.COMPARE_WINDOWS} windows of {pam5.COMPARE_WINDOW_SYMBOLS} symbols, and the table gives the window
where the two differ most, with the rms of the model-minus-transistor waveform over all windows against the
output's rms.

{table(("Corner", "SNDR, dB", "Drawn offset, mV", "SNDR without offset, dB", "Comparison, model, dB",
        "Comparison, transistors, dB", "Difference waveform, dB"), sndr_rows)}

{source_line(run)}

### Replica timing

The replica enters at the fold nodes, after the V/I and the switches, so its path leads the main path by about
half a nanosecond. The DAC's output edges must come {delay_ns:.2f} ns after the hybrid's edges, at every corner,
since a PHY cannot retune its DAC's phase per corner. The table gives the echo suppression of the model's
record (far end alone, with echo, and with echo and replica, compared over the whole waveform) when the DAC's
timing is off by the error given. The function bench at tt, on the transistors with the stated timing, gives
{point['echo_suppression_db']:.1f} dB, and there the circuit's own path lead differs from the stated timing by
{point['timing_error_ns']:+.2f} ns.

{table(("DAC timing error", *(f"{corner}, dB" for corner in run.corners)), timing_rows)}

{source_line(run)}; function bench of {SIGNOFF_CONFIG}, tt, extracted cells

### Largest echo at each code

The echo level is relative to the record's echoes at the hybrid (1.7 Vpp together), which do not shrink with
the gain code, while the far-end signal is scaled down by the code's gain. The replica enters after the
attenuator, so at +12 dB the same echo asks four times the current of the 0 dB code. Each entry is the largest
level that still holds 34 dB of SNDR, with the largest differential current that the replica then asks of the
DAC (300 uA full scale). Each entry gives the lowest and the highest such level over {len(folders)} seeded
records (the stored record and {len(folders) - 1} more, each with its own training and measured streams), and
the DAC current at the lowest. The lowest is the figure that a user can rely on.

{table(("Code", *run.corners), echo_rows)}

{source_line(run)}
"""


# far and near streams of the training record, then of the measured record, for each extra record
ECHO_RECORD_SEEDS = ((31, 32, 33, 34), (41, 42, 43, 44))
JOBS = min(8, os.cpu_count() or 1)


def echo_records():
    """The stored PAM-5 record's folder and one folder for each extra seeded record, written under OUT."""
    folders = [pam5.RECORDS]
    names = pam5.RECORD_FILES["train"] + pam5.RECORD_FILES["measure"]
    for seeds in ECHO_RECORD_SEEDS:
        folder = ROOT / OUT / "records" / f"seeds_{'_'.join(map(str, seeds))}"
        folder.mkdir(parents=True, exist_ok=True)
        for name, seed in zip(names, seeds):
            count = pam5.read_symbols(pam5.RECORDS / name).size
            pam5.write_symbols(folder / name, pam5.symbols(count, seed),
                               f"generated by tools/datasheet.py: {count} symbols, seed {seed}")
        folders.append(folder)
    return folders


def echo_span(task):
    """Lowest and highest largest echo of one model and code over the records, with the result at the lowest."""
    path, code, folders = task
    model = Model.load(path)
    found = [pam5.largest_echo(model, code, records=folder) for folder in folders]
    low, result = min(found, key=lambda pair: pair[0])
    return low, max(level for level, _ in found), result


LEFT_OUT = """## {title}

Not measured in this build: the model run was left out (tools/datasheet.py --no-model).
"""


def section_layout():
    sizes = cell_areas()
    rows = [(name, f"{width:.1f} x {height:.1f} um", f"{width * height:.0f}") for name, (width, height) in sizes.items()]
    rows.append(("drawn cells in all", "", f"{sum(width * height for width, height in sizes.values()):.0f}"))
    return f"""## Layout

layout/core.py draws every leaf cell. Each size is the bounding box of a cell's GDS in build/gds. The top
cell that places and joins them is not drawn yet.

{table(("Cell", "Size", "Area, um2"), rows)}

![The drawn core at one scale](layout_core.png)
"""


# Main

def write(left_out_model):
    try:
        sections = [
            section_intro(),
            section_pins(RUNS["ds_op"]),
            section_gain(RUNS["ds_ac"]),
            section_linearity(RUNS["ds_thd"], RUNS["thd_mismatch"]),
            section_noise(RUNS["ds_noise"]),
            section_replica(RUNS["ds_replica"]),
            section_offset(RUNS["model"], left_out_model),
            section_supply(RUNS["ds_psrr"], RUNS["ds_psrr_mismatch"]),
            section_power(RUNS["power"], RUNS["ds_off"], RUNS["startup"]),
            section_code_change(RUNS["ds_code"]),
            section_pam5(RUNS["model"], RUNS["function"], left_out_model),
            section_layout(),
        ]
        if not (ROOT / DOC / "layout_core.png").is_file():
            raise DatasheetError(f"{DOC / 'layout_core.png'}: no such file (python3 layout/plot.py)")
    except DatasheetError:
        flush(keep=False)
        raise
    flush(keep=True)
    header = ("<!-- Generated by tools/datasheet.py (make datasheet) from the runs in build/datasheet; "
              "edit the generator, not this file. -->\n")
    (ROOT / DOC / "datasheet.md").write_text(header + "\n".join(sections))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1),
                        help="cores for the simulations, one ngspice thread each")
    parser.add_argument("--reuse", action="store_true", help="write from the runs already in build/datasheet")
    parser.add_argument("--no-model", action="store_true",
                        help="leave the model run out, and say so in its sections")
    args = parser.parse_args()

    global JOBS
    JOBS = max(1, args.jobs)
    runs = [run for run in RUNS.values() if not (args.no_model and run.bench == "model")]
    try:
        if not args.reuse:
            simulate(runs, max(1, args.jobs))
        write(args.no_model)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {DOC / 'datasheet.md'} and its curves")
    return 0


if __name__ == "__main__":
    sys.exit(main())
