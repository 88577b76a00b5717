"""Post-processing of ngspice records for the VGA testbenches."""

import math
from pathlib import Path

import numpy as np

GAIN_CODES = (-6, 0, 6, 12)
STEP_NAMES = ("step_m6_0", "step_0_6", "step_6_12")
MIN_POINTS_PER_PERIOD = 64
MIN_FUNDAMENTAL = 1e-9


class MeasurementError(ValueError):
    """A record or argument that cannot give a trustworthy figure."""


# Input checks

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _finite_number(value, label):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise MeasurementError(f"{label} is not a number: {value!r}")
    if not math.isfinite(value):
        raise MeasurementError(f"{label} is {value}")
    return float(value)


def _positive_integer(value, label, minimum=1):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < minimum:
        raise MeasurementError(f"{label} must be an integer of at least {minimum}, got {value!r}")
    return int(value)


def _finite_vector(values, label):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasurementError(f"{label} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasurementError(f"{label} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{label} holds nan or inf")
    return array


def _same_length(first, second, labels):
    if first.size != second.size:
        raise MeasurementError(
            f"{labels[0]} has {first.size} samples, {labels[1]} has {second.size}")


# Records

def load_wrdata(path):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into name -> column."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    lines = [(number, line.split())
             for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    header_line, names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasurementError(
            f"{path}:{header_line}: first line holds numbers, not vector names "
            "(set wr_vecnames before wrdata)")

    # Complex vectors and a missing wr_singlescale both show up as a name
    # written twice, so name the likely cause in the message.
    seen = set()
    for name in names:
        if name in seen:
            raise MeasurementError(
                f"{path}:{header_line}: vector name {name!r} appears twice "
                "(write real vectors such as vdb() or vp(), and set wr_singlescale)")
        seen.add(name)

    rows = lines[1:]
    if not rows:
        raise MeasurementError(f"{path}: no data rows below the vector names")

    data = np.empty((len(rows), len(names)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        for column, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasurementError(
                    f"{path}:{number}: field {field!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasurementError(
                    f"{path}:{number}: {names[column]} is {field}")
            data[index, column] = value

    return {name: data[:, column].copy() for column, name in enumerate(names)}


def resample(t, v, start, stop, points):
    """Linear interpolation of a transient record onto points uniform samples in [start, stop)."""
    t = _finite_vector(t, "time")
    v = _finite_vector(v, "signal")
    _same_length(t, v, ("time", "signal"))
    if t.size < 2:
        raise MeasurementError("record needs at least two samples")
    # wrdata prints 8 digits unless numdgt is raised, which can merge two
    # close time points of a long run into one printed value.
    backwards = np.flatnonzero(np.diff(t) <= 0)
    if backwards.size:
        index = backwards[0] + 1
        raise MeasurementError(
            f"time is not strictly increasing at sample {index} (t = {t[index]:.9g}); "
            "set numdgt=12 before wrdata if neighbouring points print alike")
    points = _positive_integer(points, "points", minimum=2)
    start = _finite_number(start, "start")
    stop = _finite_number(stop, "stop")
    if stop <= start:
        raise MeasurementError(f"empty interval [{start!r}, {stop!r})")

    # Window ends are computed from the last time point, so allow a part per
    # billion of the record for rounding before calling them outside.
    slack = 1e-9 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasurementError(
            f"interval [{start:.6g}, {stop:.6g}) is not inside the record "
            f"[{t[0]:.6g}, {t[-1]:.6g}]")

    grid = start + (stop - start) * np.arange(points) / points
    return np.interp(grid, t, v)


# Spectrum

def _tone(t, v, freq, periods, count):
    """Fundamental amplitude and harmonic amplitudes 2..count over the last periods."""
    periods = _positive_integer(periods, "periods")
    count = _positive_integer(count, "count")
    freq = _finite_number(freq, "frequency")
    if freq <= 0:
        raise MeasurementError(f"frequency must be positive, got {freq!r}")
    t = _finite_vector(t, "time")
    v = _finite_vector(v, "signal")
    _same_length(t, v, ("time", "signal"))

    window = periods / freq
    stop = t[-1]
    start = stop - window
    if t.size < 2 or start < t[0] - 1e-9 * window:
        raise MeasurementError(
            f"record is {t[-1] - t[0]:.6g} s long, the {periods}-period window "
            f"needs {window:.6g} s")

    points = 1 << math.ceil(math.log2(MIN_POINTS_PER_PERIOD * periods))
    if count * periods >= points // 2:
        raise MeasurementError(
            f"harmonic {count} folds past Nyquist of the {points}-point window")

    # Interpolation cannot recover what the simulator never sampled, so the
    # record itself must also hold two points per period of the top harmonic.
    inside = np.count_nonzero(t >= start)
    needed = 2 * count * periods
    if inside < needed:
        raise MeasurementError(
            f"record has {inside} points in the window, harmonic {count} "
            f"needs at least {needed} (reduce the transient step)")

    samples = resample(t, v, start, stop, points)
    spectrum = np.abs(np.fft.rfft(samples)) * 2.0 / points

    fundamental = spectrum[periods]
    full_scale = np.max(np.abs(samples))
    if full_scale == 0.0 or fundamental < MIN_FUNDAMENTAL * full_scale:
        raise MeasurementError(
            f"no fundamental at {freq:.6g} Hz (amplitude {fundamental:.3g}, "
            f"full scale {full_scale:.3g})")

    harmonics = {k: spectrum[k * periods] for k in range(2, count + 1)}
    return fundamental, harmonics


def harmonics_dbc(t, v, freq, periods=8, count=9):
    """Level of harmonics 2..count relative to the fundamental, in dBc."""
    _positive_integer(count, "count", minimum=2)
    fundamental, harmonics = _tone(t, v, freq, periods, count)
    with np.errstate(divide="ignore"):
        return {k: float(20.0 * np.log10(level / fundamental))
                for k, level in harmonics.items()}


def thd_dbc(t, v, freq, periods=8, count=9):
    """Total harmonic distortion over harmonics 2..count, in dBc."""
    _positive_integer(count, "count", minimum=2)
    fundamental, harmonics = _tone(t, v, freq, periods, count)
    power = sum(level ** 2 for level in harmonics.values())
    with np.errstate(divide="ignore"):
        return float(10.0 * np.log10(power / fundamental ** 2))


def fundamental_amplitude(t, v, freq, periods=8):
    """Peak amplitude of the fundamental over the last periods of the record."""
    fundamental, _ = _tone(t, v, freq, periods, 1)
    return float(fundamental)


# Ratios

def sndr_db(ideal, actual):
    """Ideal energy over error energy in dB, with no gain or sign fitted."""
    ideal = _finite_vector(ideal, "ideal")
    actual = _finite_vector(actual, "actual")
    _same_length(ideal, actual, ("ideal", "actual"))

    signal = np.sum(ideal ** 2)
    error = np.sum((actual - ideal) ** 2)
    if signal == 0.0:
        raise MeasurementError("ideal record is all zero")
    if error == 0.0:
        raise MeasurementError("actual equals ideal exactly, so a record was compared with itself")
    return float(10.0 * np.log10(signal / error))


def echo_suppression_db(echo, residual):
    """Echo rms over residual rms in dB."""
    echo = _finite_vector(echo, "echo")
    residual = _finite_vector(residual, "residual")
    _same_length(echo, residual, ("echo", "residual"))

    echo_rms = np.sqrt(np.mean(echo ** 2))
    residual_rms = np.sqrt(np.mean(residual ** 2))
    if echo_rms == 0.0:
        raise MeasurementError("echo record is all zero")
    if residual_rms == 0.0:
        raise MeasurementError("residual record is all zero")
    return float(20.0 * np.log10(echo_rms / residual_rms))


# Gain steps

def gain_steps_db(gains):
    """Steps between adjacent gain codes, from {nominal gain: measured gain in dB}."""
    missing = [code for code in GAIN_CODES if code not in gains]
    if missing:
        raise MeasurementError(f"gain codes {missing} are missing")
    measured = [_finite_number(gains[code], f"gain at code {code:+d} dB") for code in GAIN_CODES]
    return {name: measured[index + 1] - measured[index]
            for index, name in enumerate(STEP_NAMES)}


def worst_step_error_db(steps, nominal=6.0):
    """The step furthest from nominal, as (name, signed error in dB)."""
    nominal = _finite_number(nominal, "nominal step")
    missing = [name for name in STEP_NAMES if name not in steps]
    if missing:
        raise MeasurementError(f"steps {missing} are missing")

    worst_name, worst_error = None, None
    for name in STEP_NAMES:
        error = _finite_number(steps[name], name) - nominal
        if worst_error is None or abs(error) > abs(worst_error):
            worst_name, worst_error = name, error
    return worst_name, worst_error


def code_gain_errors_db(gains):
    """Each code's gain against 20 log10(n / 2) from code 001, n = code + 1 units passed.

    gains maps the code (0 to 7, g2 g1 g0) to its gain in dB. Returns (signed errors by code, the
    smallest step between adjacent codes).
    """
    missing = [code for code in range(8) if code not in gains]
    if missing:
        raise MeasurementError(f"gain codes {missing} are missing")
    measured = [_finite_number(gains[code], f"gain of code {code:03b}") for code in range(8)]
    errors = {code: measured[code] - measured[1] - 20.0 * np.log10((code + 1) / 2.0) for code in range(8)}
    smallest = min(measured[code + 1] - measured[code] for code in range(7))
    return errors, smallest


def worst_code_error_db(errors):
    """The largest error in size, as (code, signed error)."""
    if not errors:
        raise MeasurementError("no code errors to compare")
    code = max(errors, key=lambda key: abs(errors[key]))
    return code, errors[code]


# Sweeps and settling

def sweep_gap(x, y, points=201):
    """Largest gap between the rising and the falling pass of a sweep that goes up once and comes back."""
    x = _finite_vector(x, "sweep input")
    y = _finite_vector(y, "sweep output")
    _same_length(x, y, ("sweep input", "sweep output"))
    turn = int(np.argmax(x))
    if turn < 2 or turn > x.size - 3:
        raise MeasurementError("the sweep does not rise and then fall")
    rising_x, rising_y = x[:turn + 1], y[:turn + 1]
    falling_x, falling_y = x[turn:][::-1], y[turn:][::-1]
    for label, branch in (("rising", rising_x), ("falling", falling_x)):
        if np.any(np.diff(branch) < 0):
            raise MeasurementError(f"the {label} pass of the sweep is not monotonic")
    low, high = max(rising_x[0], falling_x[0]), min(rising_x[-1], falling_x[-1])
    if high <= low:
        raise MeasurementError("the two passes of the sweep do not overlap")
    grid = np.linspace(low, high, points)
    gap = np.interp(grid, rising_x, rising_y) - np.interp(grid, falling_x, falling_y)
    return float(np.max(np.abs(gap)))


def settle_time(t, v, start, tolerance, final=None):
    """Time from start until v stays within tolerance (absolute) of its final value."""
    t = _finite_vector(t, "time")
    v = _finite_vector(v, "waveform")
    _same_length(t, v, ("time", "waveform"))
    start = _finite_number(start, "start")
    tolerance = _finite_number(tolerance, "tolerance")
    if tolerance <= 0:
        raise MeasurementError("tolerance must be positive")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time is not increasing")
    if not t[0] <= start < t[-1]:
        raise MeasurementError(f"start {start} lies outside the record")
    final = float(v[-1]) if final is None else _finite_number(final, "final value")
    after = t >= start
    outside = np.nonzero(after & (np.abs(v - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise MeasurementError("the waveform never settles within the record")
    return float(t[last + 1] - start)


# Edges and switch timing

def _time_record(t, labelled):
    t = _finite_vector(t, "time")
    if t.size < 2:
        raise MeasurementError("record needs at least two samples")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time is not increasing")
    vectors = []
    for label, values in labelled:
        values = _finite_vector(values, label)
        _same_length(t, values, ("time", label))
        vectors.append(values)
    return t, vectors


def _crossings(t, v, level):
    """Times where the linear interpolation of v passes level, with +1 rising or -1 falling."""
    below = v < level
    edges = np.flatnonzero(below[:-1] != below[1:])
    times = t[edges] + (level - v[edges]) * (t[edges + 1] - t[edges]) / (v[edges + 1] - v[edges])
    return times, np.where(below[edges], 1, -1)


def crossing_time(t, v, level, rising=True, start=None):
    """First time at or after start where v crosses level in the given direction, interpolated."""
    t, (v,) = _time_record(t, [("signal", v)])
    level = _finite_number(level, "level")
    start = t[0] if start is None else _finite_number(start, "start")
    if not t[0] <= start < t[-1]:
        raise MeasurementError(f"start {start} lies outside the record")
    times, directions = _crossings(t, v, level)
    found = times[(directions == (1 if rising else -1)) & (times >= start)]
    if found.size == 0:
        edge = "rising" if rising else "falling"
        raise MeasurementError(f"no {edge} crossing of {level:.6g} after {start:.6g} s")
    return float(found[0])


def switch_overlap(t, first, second, threshold, start, stop):
    """Make-before-break margin of two switch gates that are on below threshold.

    The time in [start, stop] during which both gates are on is returned as a
    positive overlap. If both are off at any moment the break comes first, and
    the time both are off is returned as a negative gap instead.
    """
    t, (first, second) = _time_record(t, [("first gate", first), ("second gate", second)])
    threshold = _finite_number(threshold, "threshold")
    start = _finite_number(start, "start")
    stop = _finite_number(stop, "stop")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window [{start:.6g}, {stop:.6g}] is not inside the record")

    # Between these breakpoints both interpolated gates stay on one side of
    # the threshold, so the midpoint decides each piece exactly.
    breaks = [t[(t > start) & (t < stop)], [start, stop]]
    for gate in (first, second):
        times, _ = _crossings(t, gate, threshold)
        breaks.append(times[(times > start) & (times < stop)])
    edges = np.unique(np.concatenate(breaks))
    middle = 0.5 * (edges[:-1] + edges[1:])
    lengths = np.diff(edges)
    first_on = np.interp(middle, t, first) < threshold
    second_on = np.interp(middle, t, second) < threshold

    gap = float(np.sum(lengths[~first_on & ~second_on]))
    if gap > 0:
        return -gap
    return float(np.sum(lengths[first_on & second_on]))


# Transfer curves

def rising_pass(x, y):
    """The part of a sweep from its lowest input to the highest input after it, as (x, y)."""
    x = _finite_vector(x, "sweep input")
    y = _finite_vector(y, "sweep output")
    _same_length(x, y, ("sweep input", "sweep output"))
    low = int(np.argmin(x))
    high = low + int(np.argmax(x[low:]))
    if high - low < 2:
        raise MeasurementError("the sweep does not rise after its lowest point")
    x, y = x[low:high + 1], y[low:high + 1]
    if np.any(np.diff(x) <= 0):
        raise MeasurementError("the rising pass of the sweep is not strictly increasing")
    return x, y


def transfer_at(x, y, level):
    """y at x = level, interpolated on a strictly increasing x."""
    x = _finite_vector(x, "transfer input")
    y = _finite_vector(y, "transfer output")
    _same_length(x, y, ("transfer input", "transfer output"))
    level = _finite_number(level, "level")
    if x.size < 2 or np.any(np.diff(x) <= 0):
        raise MeasurementError("transfer input is not strictly increasing")
    if not x[0] <= level <= x[-1]:
        raise MeasurementError(f"level {level:.6g} is outside the swept range [{x[0]:.6g}, {x[-1]:.6g}]")
    return float(np.interp(level, x, y))


def centre_slope(x, y, half_width):
    """dy/dx at x = 0 from a cubic fit to the points with |x| <= half_width."""
    x = _finite_vector(x, "transfer input")
    y = _finite_vector(y, "transfer output")
    _same_length(x, y, ("transfer input", "transfer output"))
    half_width = _finite_number(half_width, "half width")
    if half_width <= 0:
        raise MeasurementError("half width must be positive")
    inside = np.abs(x) <= half_width
    if np.count_nonzero(inside) < 8:
        raise MeasurementError(
            f"{np.count_nonzero(inside)} points within {half_width:.6g} of the centre, need 8")
    # A fit that reaches only one side of the centre extrapolates its slope.
    if x[inside].min() > -0.8 * half_width or x[inside].max() < 0.8 * half_width:
        raise MeasurementError(f"the points do not cover the centre to {half_width:.6g} on both sides")
    coefficients = np.polynomial.polynomial.polyfit(x[inside], y[inside], 3)
    return float(coefficients[1])


# Device operating points

def saturation_margin(t, vds, vdss, ids, start):
    """Smallest |vds| - |vdss| from start to the end of the record, as (margin, |ids| there, time)."""
    t = _finite_vector(t, "time")
    vds = _finite_vector(vds, "vds")
    vdss = _finite_vector(vdss, "vdss")
    ids = _finite_vector(ids, "ids")
    for label, values in (("vds", vds), ("vdss", vdss), ("ids", ids)):
        _same_length(t, values, ("time", label))
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time is not increasing")
    start = _finite_number(start, "start")
    if not t[0] <= start < t[-1]:
        raise MeasurementError(f"start {start:.6g} lies outside the record [{t[0]:.6g}, {t[-1]:.6g}]")

    window = t >= start
    margin = np.abs(vds[window]) - np.abs(vdss[window])
    index = int(np.argmin(margin))
    return float(margin[index]), float(np.abs(ids[window][index])), float(t[window][index])


def _lowest(values, label):
    if not values:
        raise MeasurementError(f"no {label}s to compare")
    checked = {name: _finite_number(value, f"{label} of {name}") for name, value in values.items()}
    name = min(checked, key=checked.get)
    return name, checked[name]


def worst_margin(margins):
    """The smallest of {device: margin}, as (device, margin)."""
    return _lowest(margins, "margin")


# Symbol-rate records

MIN_ROWS_PER_TERM = 16


def symbol_fit(samples, symbols, pre=1, post=4):
    """Least-squares fit of samples[n] on symbols[n + pre] .. symbols[n - post] and a constant.

    Only rows whose taps all lie inside the record are fitted. Returns the taps (first for
    symbols[n + pre]), the fitted part without its constant, and the residual.
    """
    samples = _finite_vector(samples, "samples")
    symbols = _finite_vector(symbols, "symbols")
    _same_length(samples, symbols, ("samples", "symbols"))
    pre = _positive_integer(pre, "pre", minimum=0)
    post = _positive_integer(post, "post", minimum=0)

    terms = pre + post + 2
    rows = samples.size - pre - post
    if rows < MIN_ROWS_PER_TERM * terms:
        raise MeasurementError(
            f"{samples.size} samples leave {max(rows, 0)} rows for {terms} fitted terms, "
            f"need at least {MIN_ROWS_PER_TERM * terms} rows ({MIN_ROWS_PER_TERM * terms + pre + post} samples)")

    # column j holds symbols[n + pre - j] for the rows n = post .. size - pre - 1
    columns = [symbols[pre + post - shift:symbols.size - shift] for shift in range(pre + post + 1)]
    matrix = np.column_stack(columns + [np.ones(rows)])
    if np.linalg.matrix_rank(matrix) < terms:
        raise MeasurementError("the symbols do not vary enough to fit every tap")
    target = samples[post:samples.size - pre]

    solution = np.linalg.lstsq(matrix, target, rcond=None)[0]
    taps = solution[:-1]
    fitted = matrix[:, :-1] @ taps
    return taps, fitted - np.mean(fitted), target - matrix @ solution


def symbol_sndr_db(samples, symbols, pre=1, post=4):
    """Power linear in the symbols over the power of everything else, in dB.

    The main cursor is the largest tap. A negative main cursor means the output is inverted,
    which is refused rather than fitted.
    """
    taps, signal, error = symbol_fit(samples, symbols, pre, post)
    signal_power = np.mean(signal ** 2)
    error_power = np.mean(error ** 2)
    if signal_power <= MIN_FUNDAMENTAL ** 2 * np.mean(np.asarray(samples, dtype=float) ** 2):
        raise MeasurementError("the samples hold nothing linear in the symbols")
    main = int(np.argmax(np.abs(taps)))
    if taps[main] < 0:
        symbol = "n" if main == pre else f"n{pre - main:+d}"
        raise MeasurementError(f"the output is inverted: main cursor (symbol {symbol}) is {taps[main]:.4g}")
    return float(10.0 * np.log10(signal_power / error_power))


def worst_sndr(sndrs):
    """The lowest of {name: SNDR in dB}, as (name, SNDR)."""
    return _lowest(sndrs, "SNDR")
