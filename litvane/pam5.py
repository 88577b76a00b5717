"""PAM-5 stimulus for the receive-path testbenches, and the model's PAM-5 record."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from litvane import measure
from litvane.model import Model

SYMBOL_PERIOD = 8e-9
LEVELS = (-2, -1, 0, 1, 2)
COMMENT = "#"


# Symbol streams

def symbols(count, seed):
    """count symbols drawn uniformly from -2..2."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"count must be a positive integer, got {count!r}")
    rng = np.random.default_rng(seed)
    return rng.integers(LEVELS[0], LEVELS[-1] + 1, size=count)


def partial_response(symbols, main=0.75, post=0.25):
    """y[n] = main*s[n] + post*s[n-1], starting from s[-1] = 0."""
    levels = np.asarray(symbols, dtype=float)
    if levels.ndim != 1:
        raise ValueError("symbols must be one-dimensional")
    previous = np.concatenate(([0.0], levels[:-1]))
    return main * levels + post * previous


def echo(levels, taps, delays):
    """Sum over k of taps[k] * levels[n - delays[k]], zero before the start."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1:
        raise ValueError("levels must be one-dimensional")
    if len(taps) != len(delays):
        raise ValueError(f"{len(taps)} taps but {len(delays)} delays")

    result = np.zeros_like(levels)
    for tap, delay in zip(taps, delays):
        if isinstance(delay, bool) or not isinstance(delay, (int, np.integer)) or delay < 0:
            raise ValueError(f"delay must be a whole number of symbols, got {delay!r}")
        if delay < levels.size:
            result[delay:] += tap * levels[:levels.size - delay]
    return result


# Waveforms

def waveform(values, period, edge, start=0.0):
    """Piecewise-linear breakpoints holding each value for one period.

    Every symbol begins with a linear edge of length edge from the previous
    value (0 before the first symbol) and holds its own value for the rest
    of the period.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("values must be a non-empty one-dimensional sequence")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold nan or inf")
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"period must be positive, got {period!r}")
    if not (math.isfinite(edge) and 0 < edge <= period / 2):
        raise ValueError(f"edge must lie in (0, period/2], got {edge!r}")
    if not (math.isfinite(start) and start >= 0):
        raise ValueError(f"start must be zero or later, got {start!r}")

    boundaries = start + period * np.arange(values.size + 1)
    times = np.empty(2 * values.size + 1)
    volts = np.empty_like(times)
    times[0], volts[0] = start, 0.0
    times[1::2], volts[1::2] = boundaries[:-1] + edge, values
    times[2::2], volts[2::2] = boundaries[1:], values

    if start > 0:
        times = np.concatenate(([0.0], times))
        volts = np.concatenate(([0.0], volts))
    return times, volts


def write_pwl(path, times, values):
    """Write one "time value" pair a line, with no header.

    ngspice 45 has no pwl file= option, so a deck reads this file through an
    XSPICE filesource model instead.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size == 0:
        raise ValueError("times and values must be non-empty and of the same length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("times or values hold nan or inf")
    if not np.all(np.diff(times) > 0):
        raise ValueError("times must be strictly increasing")

    text = "".join(f"{time:.12g} {value:.12g}\n" for time, value in zip(times, values))
    Path(path).write_text(text)


def pwl_span(path):
    """First and last time of a record written by write_pwl, comment lines skipped."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such record")
    times = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith(COMMENT):
            continue
        fields = text.split()
        try:
            time, _ = (float(field) for field in fields)
        except ValueError:
            raise ValueError(f"{path}:{number}: {text!r} is not a time and a value") from None
        if not math.isfinite(time) or (times and time <= times[-1]):
            raise ValueError(f"{path}:{number}: time {fields[0]} does not follow {times[-1] if times else 'the start'}")
        times.append(time)
    if len(times) < 2:
        raise ValueError(f"{path}: fewer than two points")
    return times[0], times[-1]


def require_cover(path, stop, shift=0.0):
    """Refuse a record that ends before stop, or before stop + |shift| when it is played shifted in time.

    Past its last point a filesource drops to zero, so a record shorter than the run steps the source and
    gives wrong figures without any message. A time offset delays the record by that much.
    """
    first, last = pwl_span(path)
    needed = stop + abs(shift)
    if first > 0 or last < needed:
        raise ValueError(f"{path}: record spans {first:.6g} to {last:.6g} s, the run needs 0 to {needed:.6g} s "
                         f"(stop {stop:.6g} s, shift {shift:.3g} s)")
    return last


# Symbol files

def write_symbols(path, stream, comment):
    lines = [f"{COMMENT} {comment}"] + [str(int(symbol)) for symbol in stream]
    Path(path).write_text("\n".join(lines) + "\n")


def read_symbols(path):
    """Symbols of a file written by this module, one a line after comment lines."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    stream = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith(COMMENT):
            continue
        try:
            symbol = int(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: {text!r} is not a symbol") from None
        if symbol not in LEVELS:
            raise ValueError(f"{path}:{number}: symbol {symbol} is outside -2..2")
        stream.append(symbol)

    if not stream:
        raise ValueError(f"{path}: no symbols")
    return np.array(stream, dtype=int)


# Function bench burst

# far-end volts per level, and the four echoes of the own transmit stream
FAR_VOLTS = 0.2
ECHO_TAPS = (0.12, -0.08, 0.05, -0.03)
ECHO_DELAYS = (1, 3, 6, 10)
BURST_EDGE = 1e-9


def burst(far_symbols, near_symbols, start):
    """Differential far-end and echo waveforms at the hybrid output, as PWL breakpoints."""
    far = FAR_VOLTS * partial_response(far_symbols)
    near = echo(partial_response(near_symbols), ECHO_TAPS, ECHO_DELAYS)
    return (waveform(far, SYMBOL_PERIOD, BURST_EDGE, start),
            waveform(near, SYMBOL_PERIOD, BURST_EDGE, start))


def write_burst(far_path, near_path, far_out, echo_out, start):
    (far_times, far_volts), (echo_times, echo_volts) = burst(read_symbols(far_path), read_symbols(near_path), start)
    command = (f"python3 -m litvane.pam5 burst --far {far_path} --near {near_path} "
               f"--start {start:g} --far-out {far_out} --echo-out {echo_out}")
    for path, times, volts in ((far_out, far_times, far_volts), (echo_out, echo_times, echo_volts)):
        write_pwl(path, times, volts)
        Path(path).write_text(f"{COMMENT} generated by: {command}\n" + Path(path).read_text())


# Model record

MODEL_FAR_VOLTS = 0.22
SAMPLES_PER_SYMBOL = 32
RATE = SAMPLES_PER_SYMBOL / SYMBOL_PERIOD
HYBRID_EDGE = 1e-9
DAC_EDGE = 1e-9
DAC_FULL_SCALE = 300e-6
# The replica enters after the V/I and the switches, so its path leads the main path by 0.50 to 0.58 ns
# over the corners. The DAC's edges come this much after the hybrid's at every corner; it cannot retune.
REPLICA_DELAY = 0.54e-9
SNDR_LIMIT = 34.0
STEP_RANGE = 8                  # largest |3 s[n] + s[n-1]|
SETTLE_SYMBOLS = 32
FIRST_SYMBOL = SETTLE_SYMBOLS + max(ECHO_DELAYS) + 1
WINDOW_SYMBOLS = 2048
TAIL_SYMBOLS = 2
TAPS_BEFORE = 1
TAPS_AFTER = 4
REFINE_PASSES = 2
NOISE_SEEDS = {"train": 21, "measure": 22}
OFFSET_SEED = 23
RECORDS = Path(__file__).resolve().parents[1] / "tests" / "cases"
RECORD_FILES = {
    "train": ("pam5_train_far.txt", "pam5_train_near.txt"),
    "measure": ("pam5_model_far.txt", "pam5_model_near.txt"),
}


@dataclass
class Training:
    adc_phase: int                  # samples after the symbol boundary
    dac_delay: float                # seconds from the hybrid's edges to the DAC's
    weights: np.ndarray             # replica amperes per transmit step at each echo delay, None without replica


@dataclass
class Pam5Result:
    sndr_db: float
    code: int
    echo_level: float
    bits: int
    adc_phase: float                # seconds after the symbol boundary
    dac_delay: float
    coefficients: tuple
    lsb: float                      # amperes
    replica_peak: float             # largest |i_repp - i_repn| asked of the DAC
    clipped: int                    # symbols the DAC held at full scale
    offset: float = 0.0             # output offset the record carried, V


def input_scale(code):
    """Hybrid scaling that keeps the output near full scale. The -6 dB code takes the 0 dB code's input."""
    return 10 ** (-max(code, 0) / 20)


def dac_lsb(bits):
    """One coefficient at full code on the largest transmit step reaches the DAC's full scale."""
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or not 2 <= bits <= 16:
        raise ValueError(f"bits must be an integer from 2 to 16, got {bits!r}")
    return DAC_FULL_SCALE / (STEP_RANGE * 2 ** (bits - 1))


def quantize(weights, bits):
    lsb = dac_lsb(bits)
    top = 2 ** (bits - 1)
    return np.clip(np.rint(np.asarray(weights) / lsb), -top, top - 1).astype(int), lsb


def transmit_steps(near):
    """Own transmit level 3 s[n] + s[n-1], the 75/25 partial response in quarter steps."""
    return partial_response(near, main=3, post=1)


def record_window(far, near, label):
    """Symbol indices sampled in a record, after the settling and the echoes' longest delay."""
    far = np.asarray(far)
    near = np.asarray(near)
    if far.ndim != 1 or far.shape != near.shape:
        raise ValueError(f"{label}: far-end stream has {far.size} symbols and near-end stream {near.size}")
    needed = FIRST_SYMBOL + WINDOW_SYMBOLS + TAIL_SYMBOLS
    if far.size < needed:
        raise ValueError(
            f"{label}: {far.size} symbols, the model record needs at least {needed} "
            f"({SETTLE_SYMBOLS} settling, {max(ECHO_DELAYS) + 1} for the echoes, "
            f"{WINDOW_SYMBOLS} in the window, {TAIL_SYMBOLS} after it)")
    return np.arange(FIRST_SYMBOL, far.size - TAIL_SYMBOLS)


def sampled(values, edge, delay=0.0):
    """values held one symbol each with linear edges, at RATE, starting delay seconds late."""
    times, volts = waveform(values, SYMBOL_PERIOD, edge, start=delay)
    grid = np.arange(len(values) * SAMPLES_PER_SYMBOL) / RATE
    return np.interp(grid, times, volts)


def hybrid(far, near, echo_level, scale):
    """Differential hybrid source volts: far-end signal plus the own stream's echoes."""
    far_volts = MODEL_FAR_VOLTS * partial_response(far)
    echo_volts = echo(partial_response(near), ECHO_TAPS, ECHO_DELAYS)
    return scale * sampled(far_volts + echo_level * echo_volts, HYBRID_EDGE)


def dac_output(weights, steps, delay):
    """Replica current at RATE and the per-symbol current asked for before clipping."""
    requested = echo(steps, weights, ECHO_DELAYS)
    held = np.clip(requested, -DAC_FULL_SCALE, DAC_FULL_SCALE)
    return sampled(held, DAC_EDGE, delay), requested


def replica_unit(model, code, steps, delay):
    """Small-signal output for one ampere per transmit step on the replica port, DAC edges delay late."""
    wave = sampled(steps, DAC_EDGE, delay)
    pad = SETTLE_SYMBOLS * SAMPLES_PER_SYMBOL
    size = wave.size + pad
    spectrum = np.fft.rfft(np.concatenate((wave, np.zeros(pad))))
    spectrum *= model.replica_response(np.fft.rfftfreq(size, 1.0 / RATE), code)
    return np.fft.irfft(spectrum, size)[:wave.size]


def far_matrix(far, window):
    """far[n + TAPS_BEFORE] .. far[n - TAPS_AFTER] and a constant, one row per sampled symbol."""
    shifts = range(TAPS_BEFORE, -TAPS_AFTER - 1, -1)
    return np.column_stack([far[window + shift] for shift in shifts] + [np.ones(window.size)])


def replica_matrix(unit, window, offset):
    """The replica's small-signal output at each echo delay, sampled offset samples into the symbol."""
    return np.column_stack([unit[(window - delay) * SAMPLES_PER_SYMBOL + offset] for delay in ECHO_DELAYS])


def joint_fit(samples, far, replica):
    """Least squares on the far-end taps and the replica columns, as (SNDR, replica coefficients)."""
    matrix = far if replica is None else np.column_stack((far, replica))
    solution = np.linalg.lstsq(matrix, samples, rcond=None)[0]
    signal = far[:, :-1] @ solution[:far.shape[1] - 1]
    error = samples - matrix @ solution
    return np.var(signal) / np.mean(error ** 2), solution[far.shape[1]:]


def drawn_offset(model, code):
    """One fixed-seed draw of the output offset at a code, 0 where the model has no offset spread."""
    sigma = model.offset_spread(code)
    if not math.isfinite(sigma):
        return 0.0
    return float(sigma * np.random.default_rng(OFFSET_SEED).standard_normal())


def train(model, code, far, near, echo_level, scale, replica=True, delay=REPLICA_DELAY, offset=0.0):
    """ADC phase and replica weights from the training record, the DAC's timing held at delay.

    Every ADC phase gets a least-squares fit of the output without replica on the far-end taps and
    the replica's small-signal columns, and the phase that leaves the least error is kept. The
    weights are then refined on the model with the replica running, because cancelling at the fold
    nodes takes the echo out of the load's distortion.
    """
    window = record_window(far, near, "training record")
    v_in = hybrid(far, near, echo_level, scale)
    noise = model.output_noise(v_in.size, RATE, code, NOISE_SEEDS["train"])
    steps = transmit_steps(near)
    symbols = far_matrix(np.asarray(far, dtype=float), window)
    output = model.respond(v_in, np.zeros_like(v_in), code, RATE, offset) + noise

    # ADC phase
    unit = replica_unit(model, code, steps, delay) if replica else None
    best = None
    for adc in range(SAMPLES_PER_SYMBOL):
        samples = output[window * SAMPLES_PER_SYMBOL + adc]
        columns = replica_matrix(unit, window, adc) if replica else None
        score, fitted = joint_fit(samples, symbols, columns)
        if best is None or score > best[0]:
            best = (score, adc, -fitted)
    _, adc, weights = best
    if not replica:
        return Training(adc, delay, None)

    # weights on the model
    columns = replica_matrix(unit, window, adc)
    for _ in range(REFINE_PASSES):
        current, _ = dac_output(weights, steps, delay)
        samples = (model.respond(v_in, current, code, RATE, offset) + noise)[window * SAMPLES_PER_SYMBOL + adc]
        weights = weights - joint_fit(samples, symbols, columns)[1]
    return Training(adc, delay, weights)


def measure_record(model, code, far, near, echo_level, scale, training, bits, offset=0.0):
    """SNDR of the measured record with the trained ADC phase and the quantized replica."""
    window = record_window(far, near, "measured record")
    v_in = hybrid(far, near, echo_level, scale)
    current = np.zeros_like(v_in)
    coefficients, lsb, requested = (), math.nan, np.zeros(1)
    if training.weights is not None:
        coefficients, lsb = quantize(training.weights, bits)
        current, requested = dac_output(coefficients * lsb, transmit_steps(near), training.dac_delay)

    output = model.respond(v_in, current, code, RATE, offset)
    output += model.output_noise(v_in.size, RATE, code, NOISE_SEEDS["measure"])
    samples = output[window * SAMPLES_PER_SYMBOL + training.adc_phase]
    sndr = measure.symbol_sndr_db(samples, np.asarray(far)[window], TAPS_BEFORE, TAPS_AFTER)
    return Pam5Result(
        sndr_db=sndr, code=code, echo_level=echo_level, bits=bits,
        adc_phase=training.adc_phase / RATE, dac_delay=training.dac_delay,
        coefficients=tuple(int(value) for value in coefficients), lsb=lsb,
        replica_peak=float(np.max(np.abs(requested))),
        clipped=int(np.count_nonzero(np.abs(requested) > DAC_FULL_SCALE)), offset=offset)


def read_records(folder, kind):
    far_path, near_path = (Path(folder) / name for name in RECORD_FILES[kind])
    far, near = read_symbols(far_path), read_symbols(near_path)
    record_window(far, near, f"{far_path} with {near_path.name}")
    return far, near


def model_sndr(model, code=0, echo_level=1.0, bits=10, scale=None, replica=True, records=RECORDS,
               delay=REPLICA_DELAY, offset=None):
    """PAM-5 SNDR of the model at one gain code, trained and measured on the stored records.

    The record carries the model's drawn output offset unless offset (V) is given.
    """
    if not (isinstance(echo_level, (int, float)) and math.isfinite(echo_level) and echo_level >= 0):
        raise ValueError(f"echo level must be finite and not negative, got {echo_level!r}")
    scale = input_scale(code) if scale is None else scale
    if not (isinstance(scale, (int, float)) and math.isfinite(scale) and scale > 0):
        raise ValueError(f"input scale must be positive, got {scale!r}")
    dac_lsb(bits)
    model.chain(code)

    if not (isinstance(delay, (int, float)) and math.isfinite(delay) and delay >= 0):
        raise ValueError(f"DAC delay must be finite and not negative, got {delay!r}")
    offset = drawn_offset(model, code) if offset is None else offset
    training = train(model, code, *read_records(records, "train"), echo_level, scale, replica, delay, offset)
    return measure_record(model, code, *read_records(records, "measure"), echo_level, scale, training, bits,
                          offset)


def echo_suppression(model, code=0, delay=REPLICA_DELAY, bits=10, records=RECORDS):
    """Echo at the output over what the trained, quantized replica leaves of it, in dB, without noise.

    As in the function bench: the far end alone, then with the echo, then with echo and replica, and
    the whole waveform over the measured window compared.
    """
    model.chain(code)
    scale = input_scale(code)
    training = train(model, code, *read_records(records, "train"), 1.0, scale, True, delay)
    far, near = read_records(records, "measure")
    window = record_window(far, near, "measured record")
    coefficients, lsb = quantize(training.weights, bits)
    current, _ = dac_output(coefficients * lsb, transmit_steps(near), delay)
    span = slice(window[0] * SAMPLES_PER_SYMBOL, (window[-1] + 1) * SAMPLES_PER_SYMBOL)
    quiet = np.zeros_like(current)
    alone = model.respond(hybrid(far, near, 0.0, scale), quiet, code, RATE)[span]
    echoed = model.respond(hybrid(far, near, 1.0, scale), quiet, code, RATE)[span]
    cancelled = model.respond(hybrid(far, near, 1.0, scale), current, code, RATE)[span]
    return measure.echo_suppression_db(echoed - alone, cancelled - alone)


# Record for the transistors

# Both sides start from rest on the same stimulus, so the windows wait only for the echoes' and the far-end
# taps' history. The transistors take about 1.3 s of CPU a symbol on the extracted core.
COMPARE_FIRST_SYMBOL = max(ECHO_DELAYS) + TAPS_AFTER + 2
COMPARE_WINDOWS = 3
COMPARE_WINDOW_SYMBOLS = 140
COMPARE_SYMBOLS = COMPARE_FIRST_SYMBOL + COMPARE_WINDOWS * COMPARE_WINDOW_SYMBOLS + TAIL_SYMBOLS


@dataclass
class Comparison:
    adc_phase: int                  # samples after the symbol boundary, the transistors' best
    model_db: list                  # SNDR in each window
    transistor_db: list
    error_db: float                 # largest |model - transistors| over the windows
    worst_window: int
    difference_db: float            # rms of model minus transistors over the output's rms, all windows


def compare_stimulus(model, code=0, delay=REPLICA_DELAY, bits=10, records=RECORDS):
    """The measured record's first COMPARE_SYMBOLS with echo and the model's trained replica.

    Returns the source volts and the replica current at RATE, the far-end symbols and the sampled
    windows, which follow one another. The replica is trained on the long training record, as for
    model_sndr.
    """
    scale = input_scale(code)
    training = train(model, code, *read_records(records, "train"), 1.0, scale, True, delay)
    far, near = (values[:COMPARE_SYMBOLS] for values in read_records(records, "measure"))
    coefficients, lsb = quantize(training.weights, bits)
    current, _ = dac_output(coefficients * lsb, transmit_steps(near), delay)
    windows = [COMPARE_FIRST_SYMBOL + index * COMPARE_WINDOW_SYMBOLS + np.arange(COMPARE_WINDOW_SYMBOLS)
               for index in range(COMPARE_WINDOWS)]
    return hybrid(far, near, 1.0, scale), current, np.asarray(far), windows


def _output(values, label, windows):
    values = np.asarray(values, dtype=float)
    needed = (max(window[-1] for window in windows) + 1) * SAMPLES_PER_SYMBOL
    if values.ndim != 1 or values.size < needed:
        raise ValueError(f"the {label} output holds {values.size} samples, the windows need {needed}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"the {label} output holds nan or inf")
    return values


def window_sndr(output, far, window, adc):
    """SNDR of an output at RATE over one window of symbols, sampled adc samples into each symbol."""
    return measure.symbol_sndr_db(output[window * SAMPLES_PER_SYMBOL + adc], far[window], TAPS_BEFORE, TAPS_AFTER)


def best_phase(output, far, windows):
    """The ADC phase with the highest SNDR over all the windows together."""
    span = np.arange(min(window[0] for window in windows), max(window[-1] for window in windows) + 1)
    scores = [window_sndr(output, far, span, adc) for adc in range(SAMPLES_PER_SYMBOL)]
    return int(np.argmax(scores))


def compare(model_output, transistor_output, far, windows):
    """Both outputs at the transistors' best ADC phase in every window, the worst window held.

    Both outputs must start from rest at zero, as the model's does: the transistors' own output at rest
    is taken off before they are passed in.
    """
    if not windows:
        raise ValueError("no windows to compare")
    model_output = _output(model_output, "model", windows)
    transistor_output = _output(transistor_output, "transistor", windows)
    far = np.asarray(far)
    adc = best_phase(transistor_output, far, windows)
    model_db = [window_sndr(model_output, far, window, adc) for window in windows]
    transistor_db = [window_sndr(transistor_output, far, window, adc) for window in windows]
    errors = [abs(m - t) for m, t in zip(model_db, transistor_db)]
    worst = int(np.argmax(errors))

    span = slice(min(window[0] for window in windows) * SAMPLES_PER_SYMBOL,
                 (max(window[-1] for window in windows) + 1) * SAMPLES_PER_SYMBOL)
    reference = transistor_output[span] - np.mean(transistor_output[span])
    difference = model_output[span] - transistor_output[span]
    difference -= np.mean(difference)
    ratio = np.mean(difference ** 2) / np.mean(reference ** 2)
    return Comparison(adc, model_db, transistor_db, errors[worst], worst, float(10 * np.log10(ratio)))


def largest_echo(model, code, limit=SNDR_LIMIT, high=4.0, steps=7, records=RECORDS):
    """The largest echo whose record holds limit, by bisection, as (level, result there).

    Level 1 is the stored record's echo at the hybrid, at every code: the far end is scaled down for
    the code's gain and the echo is not, since it comes from the own transmitter, so at +12 dB the
    replica must supply four times the current of the 0 dB code. The SNDR falls with the echo once the
    DAC clips, so the search assumes one crossing between 0 and high. Returns (0, None) if no echo at
    all holds limit.
    """
    results = {}

    def holds(level):
        relative = level / input_scale(code)
        results[level] = model_sndr(model, code=code, echo_level=relative, records=records)
        return results[level].sndr_db >= limit

    if not holds(0.0):
        return 0.0, None
    if holds(high):
        return high, results[high]
    low = 0.0
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if holds(middle):
            low = middle
        else:
            high = middle
    return low, results[low]


# Sweeps of one fitted model

SWEEP_ECHO_LEVELS = (0.5, 1.0, 1.5, 2.0)
SWEEP_BITS = tuple(range(4, 13))
CSV_COLUMNS = ("sweep", "code_db", "input_scale", "echo_level", "bits", "sndr_db", "adc_phase_ns",
               "dac_delay_ns", "coefficients", "replica_peak_ua", "clipped_symbols")


def sweep(model, echo_levels=SWEEP_ECHO_LEVELS, bits=SWEEP_BITS, records=RECORDS):
    """SNDR against gain code, echo level and coefficient bits, as (sweep name, result) rows."""
    rows = [("code", model_sndr(model, code=code, records=records)) for code in sorted(model.codes)]
    rows += [("echo_level", model_sndr(model, echo_level=level, records=records)) for level in echo_levels]

    # one training serves every bit count, since quantizing comes after it
    offset = drawn_offset(model, 0)
    training = train(model, 0, *read_records(records, "train"), 1.0, 1.0, offset=offset)
    far, near = read_records(records, "measure")
    rows += [("bits", measure_record(model, 0, far, near, 1.0, 1.0, training, count, offset)) for count in bits]
    return rows


def fewest_bits(results, limit=SNDR_LIMIT):
    """The fewest bits from which every larger count also holds limit, or None."""
    if not results:
        raise ValueError("no bit counts to compare")
    fewest = None
    for result in sorted(results, key=lambda result: -result.bits):
        if result.sndr_db < limit:
            break
        fewest = result.bits
    return fewest


def csv_row(name, result):
    values = (name, result.code, f"{input_scale(result.code):.4f}", f"{result.echo_level:g}", result.bits,
              f"{result.sndr_db:.2f}", f"{result.adc_phase * 1e9:.2f}", f"{result.dac_delay * 1e9:.2f}",
              " ".join(str(value) for value in result.coefficients),
              f"{result.replica_peak * 1e6:.1f}", result.clipped)
    return ",".join(str(value) for value in values)


def sweep_table(rows, key, heading):
    lines = [f"| {heading} | SNDR (dB) | ADC phase (ns) | DAC delay (ns) | Coefficients | Replica peak (uA) | Clipped symbols |",
             "|---|---|---|---|---|---|---|"]
    for _, result in rows:
        coefficients = " ".join(str(value) for value in result.coefficients)
        lines.append(f"| {key(result)} | {result.sndr_db:.1f} | {result.adc_phase * 1e9:.2f} | "
                     f"{result.dac_delay * 1e9:.2f} | {coefficients} | {result.replica_peak * 1e6:.0f} | "
                     f"{result.clipped} |")
    return lines


def write_sweep(model_path, out):
    model = Model.load(model_path)
    rows = sweep(model)
    fewest = fewest_bits([result for name, result in rows if name == "bits"])
    command = f"python3 -m litvane.pam5 sweep --model {model_path} --out {out}"
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    csv = [f"{COMMENT} generated by: {command}", ",".join(CSV_COLUMNS)]
    csv += [csv_row(name, result) for name, result in rows]
    (out / "pam5_sweep.csv").write_text("\n".join(csv) + "\n")

    def part(name):
        return [row for row in rows if row[0] == name]

    held = "none of 4 to 12" if fewest is None else str(fewest)
    lines = [
        f"Generated by `{command}`.",
        "",
        f"# PAM-5 SNDR of the behavioural model at {model.corner}",
        "",
        f"The figures come from the behavioural model in {model_path}, not from a transistor run. For every "
        "row the ADC phase and the replica are trained on the training record and held for the measured "
        f"record, and the DAC's edges come {REPLICA_DELAY * 1e9:.2f} ns after the hybrid's at every corner. "
        "Codes above 0 dB take the hybrid "
        "signal scaled down by their gain, and the -6 dB code takes the 0 dB code's signal. The DAC holds "
        f"its current within {DAC_FULL_SCALE * 1e6:.0f} uA, and the replica peak is what the trained "
        "coefficients ask of it before that limit.",
        "",
        "## Gain code (echo level 1, 10 bits)",
        "",
        *sweep_table(part("code"), lambda result: f"{result.code:+d} dB", "Code"),
        "",
        "## Echo level (0 dB code, 10 bits)",
        "",
        *sweep_table(part("echo_level"), lambda result: f"{result.echo_level:g}", "Echo level"),
        "",
        "## Coefficient bits (0 dB code, echo level 1)",
        "",
        *sweep_table(part("bits"), lambda result: str(result.bits), "Bits"),
        "",
        f"The fewest coefficient bits that hold {SNDR_LIMIT:g} dB: {held}.",
    ]
    (out / "pam5_sweep.md").write_text("\n".join(lines) + "\n")
    return rows, fewest


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m litvane.pam5")
    commands = parser.add_subparsers(dest="command", required=True)
    generate = commands.add_parser("symbols", help="write a seeded symbol stream")
    generate.add_argument("--count", type=int, required=True)
    generate.add_argument("--seed", type=int, required=True)
    generate.add_argument("--out", required=True)
    stimulus = commands.add_parser("burst", help="write the function bench's far-end and echo waveforms")
    stimulus.add_argument("--far", required=True)
    stimulus.add_argument("--near", required=True)
    stimulus.add_argument("--start", type=float, required=True)
    stimulus.add_argument("--far-out", required=True)
    stimulus.add_argument("--echo-out", required=True)
    record = commands.add_parser("sweep", help="record the model's PAM-5 SNDR against code, echo level and bits")
    record.add_argument("--model", required=True)
    record.add_argument("--out", required=True)
    options = parser.parse_args(argv)

    if options.command == "burst":
        write_burst(options.far, options.near, options.far_out, options.echo_out, options.start)
        return 0

    if options.command == "sweep":
        try:
            rows, fewest = write_sweep(options.model, options.out)
        except ValueError as error:
            print(f"{parser.prog} sweep: {error}", file=sys.stderr)
            return 1
        for name, result in rows:
            print(f"{name}: code {result.code:+d} dB, echo level {result.echo_level:g}, {result.bits} bits: "
                  f"{result.sndr_db:.2f} dB")
        print(f"fewest_bits = {fewest}")
        return 0

    if options.count < 1:
        parser.error("--count must be at least 1")
    if options.seed < 0:
        parser.error("--seed must not be negative")

    stream = symbols(options.count, options.seed)
    command = (f"python3 -m litvane.pam5 symbols --count {options.count} "
               f"--seed {options.seed} --out {options.out}")
    write_symbols(options.out, stream, f"generated by: {command}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
