"""PAM-5 stimulus for the receive-path testbenches."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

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


# Command line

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
    options = parser.parse_args(argv)

    if options.command == "burst":
        write_burst(options.far, options.near, options.far_out, options.echo_out, options.start)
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
