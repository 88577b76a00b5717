"""Behavioural model of the amplifier at one corner, fitted from block benches by litvane.fit."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

CODES = (-6, 0, 6, 12)
STAGES = ("input", "vi", "atten", "sum", "load", "follower")
# the replica current's way into the fold nodes, which the attenuator's output capacitance shares
REPLICA = "replica"
PAD_SECONDS = 200e-9
F_REF = 1e9


class ModelError(ValueError):
    """A model file or an argument that the model cannot use."""


# Stages

@dataclass
class Stage:
    poly: list                      # c_1, c_2, ... of p(x) = sum c_k x^k, from DC
    numerator: list = field(default_factory=lambda: [1.0])     # of H, in powers of jf / F_REF
    denominator: list = field(default_factory=lambda: [1.0])
    dpoly: list = field(default_factory=list)   # e_1, e_2, ... of q(x), seconds times the output unit
    span: list = field(default_factory=lambda: [-math.inf, math.inf])   # input range of the fit

    def _power_series(self, coefficients, x):
        y = np.zeros_like(x)
        for order in range(len(coefficients), 0, -1):
            y = (y + coefficients[order - 1]) * x
        return y

    def static(self, x):
        """p(x), carried on along its end slope outside the fitted range."""
        x = np.asarray(x, dtype=float)
        low, high = self.span
        inside = np.clip(x, low, high)
        y = self._power_series(self.poly, inside)
        beyond = x - inside
        if np.any(beyond):
            slopes = [k * c for k, c in enumerate(self.poly, start=1)]
            edge_slope = slopes[0] + self._power_series(slopes[1:], inside)
            y = y + edge_slope * beyond
        return y

    def dynamic(self, x, rate):
        """d/dt q(x): the distortion that grows with frequency."""
        if not self.dpoly:
            return np.zeros_like(x)
        inside = np.clip(np.asarray(x, dtype=float), *self.span)
        return np.gradient(self._power_series(self.dpoly, inside), 1.0 / rate)

    @property
    def slope(self):
        return self.poly[0]

    def response(self, freq):
        s = 1j * np.asarray(freq, dtype=float) / F_REF
        return np.polyval(self.numerator[::-1], s) / np.polyval(self.denominator[::-1], s)

    def poles(self):
        """Poles of H in Hz, as complex numbers."""
        return np.roots(self.denominator[::-1]) * F_REF


def filtered(values, rate, stage):
    """The stage's filter applied to a record that starts from rest, padded so nothing wraps round."""
    if len(stage.numerator) == 1 and len(stage.denominator) == 1:
        return values
    pad = int(math.ceil(PAD_SECONDS * rate))
    size = values.size + pad
    spectrum = np.fft.rfft(np.concatenate((values, np.zeros(pad))))
    spectrum *= stage.response(np.fft.rfftfreq(size, 1.0 / rate))
    return np.fft.irfft(spectrum, size)[:values.size]


# The model

@dataclass
class Model:
    corner: str
    codes: dict                     # code -> {stage name: Stage}
    noise_freq: list                # Hz
    noise_density: dict             # code -> input-referred V/rtHz at noise_freq
    offset_sigma: float = math.nan  # V at the output, 0 dB code
    notes: dict = field(default_factory=dict)

    def chain(self, code):
        if code not in self.codes:
            raise ModelError(f"the model at {self.corner} has no gain code {code!r}; it has {sorted(self.codes)}")
        return self.codes[code]

    def respond(self, v_in, i_rep, code, rate, offset=0.0):
        """Differential output for source volts v_in and replica current i_rep, both sampled at rate.

        offset is an output offset in volts. Most of it comes from the fold sinks, so it enters as a
        fold-node current and passes the load's and the followers' curvature, where it makes HD2.
        """
        v_in = _record(v_in, "v_in")
        i_rep = _record(i_rep, "i_rep")
        if v_in.size != i_rep.size:
            raise ModelError(f"v_in has {v_in.size} samples and i_rep {i_rep.size}")
        if not (math.isfinite(rate) and rate > 0):
            raise ModelError(f"rate must be positive, got {rate!r}")
        stages = self.chain(code)
        if not math.isfinite(offset):
            raise ModelError(f"offset must be finite, got {offset!r}")
        fold_offset = -offset / float(np.prod([stages[name].slope for name in ("sum", "load", "follower")]))

        signal = v_in
        for name in STAGES:
            stage = stages[name]
            if name == "sum":
                signal = signal - filtered(stages[REPLICA].static(i_rep), rate, stages[REPLICA]) - fold_offset
            signal = filtered(stage.static(signal) + stage.dynamic(signal, rate), rate, stage)
        return signal

    def gain(self, code):
        """Small-signal main-path gain at low frequency, source to output."""
        return float(np.prod([self.chain(code)[name].slope for name in STAGES]))

    def transimpedance(self, code):
        """Z_T in ohms: output volts per ampere of i_repp - i_repn, sign taken out."""
        stages = self.chain(code)
        return float(np.prod([stages[name].slope for name in (REPLICA, "sum", "load", "follower")]))

    def main_response(self, freq, code):
        stages = self.chain(code)
        h = np.ones(np.shape(freq), dtype=complex) * self.gain(code)
        for name in STAGES:
            h = h * stages[name].response(freq)
        return h

    def replica_response(self, freq, code):
        stages = self.chain(code)
        h = np.ones(np.shape(freq), dtype=complex) * -self.transimpedance(code)
        for name in (REPLICA, "sum", "load", "follower"):
            h = h * stages[name].response(freq)
        return h

    def offset_spread(self, code):
        """Output offset sigma at a code, from the 0 and +12 dB figures.

        The fold sinks and the stages after them give a part a that is the same at every code, and the
        V/I a part b that scales with the units passed (n of 8, 2 at 0 dB): sigma^2 = a^2 + (n/2)^2 b^2.
        """
        units = {-6: 1, 0: 2, 6: 4, 12: 8}
        if code not in units:
            raise ModelError(f"no offset for gain code {code!r}")
        low, high = self.offset_sigma, self.notes.get("offset_sigma_12", math.nan)
        if not (math.isfinite(low) and math.isfinite(high)):
            return math.nan
        b_squared = max(0.0, (high ** 2 - low ** 2) / 15)
        a_squared = max(0.0, low ** 2 - b_squared)
        return math.sqrt(a_squared + (units[code] / 2) ** 2 * b_squared)

    # Noise

    def input_noise(self, freq, code):
        """Input-referred density in V/rtHz, log-interpolated from the .noise points."""
        if code not in self.noise_density:
            raise ModelError(f"no noise for gain code {code!r}")
        freq = np.asarray(freq, dtype=float)
        known = np.log(np.asarray(self.noise_freq))
        values = np.log(np.asarray(self.noise_density[code]))
        return np.exp(np.interp(np.log(np.clip(freq, self.noise_freq[0], self.noise_freq[-1])), known, values))

    def output_noise_psd(self, freq, code):
        return (self.input_noise(freq, code) * np.abs(self.main_response(freq, code))) ** 2

    def noise_power(self, code, low, high, points=2000):
        """Output noise in V^2 between low and high."""
        freq = np.geomspace(low, high, points)
        psd = self.output_noise_psd(freq, code)
        return float(np.sum(0.5 * (psd[1:] + psd[:-1]) * np.diff(freq)))

    def output_noise(self, count, rate, code, seed):
        """count samples of output noise at rate, Gaussian with the output spectrum, from a fixed seed."""
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 2:
            raise ModelError(f"count must be an integer of at least 2, got {count!r}")
        rng = np.random.default_rng(seed)
        white = rng.standard_normal(count)
        freq = np.fft.rfftfreq(count, 1.0 / rate)
        freq[0] = freq[1]
        shape = np.sqrt(self.output_noise_psd(freq, code) * rate / 2)
        return np.fft.irfft(np.fft.rfft(white) * shape, count)

    # Files

    def save(self, path):
        data = {
            "corner": self.corner,
            "codes": {str(code): {name: vars(stage) for name, stage in stages.items()}
                      for code, stages in self.codes.items()},
            "noise_freq": list(self.noise_freq),
            "noise_density": {str(code): list(values) for code, values in self.noise_density.items()},
            "offset_sigma": self.offset_sigma,
            "notes": self.notes,
        }
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path}: no such model file")
        try:
            data = json.loads(path.read_text())
            codes = {int(code): {name: Stage(**stages[name]) for name in STAGES + (REPLICA,)}
                     for code, stages in data["codes"].items()}
            noise = {int(code): [float(v) for v in values] for code, values in data["noise_density"].items()}
            model = cls(data["corner"], codes, [float(f) for f in data["noise_freq"]], noise,
                        float(data["offset_sigma"]), data.get("notes", {}))
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"{path}: not a model file ({error})") from None
        model.check()
        return model

    def check(self):
        for code, stages in self.codes.items():
            for name in STAGES + (REPLICA,):
                stage = stages.get(name)
                if stage is None or not stage.poly:
                    raise ModelError(f"code {code}: stage {name} is missing")
                values = list(stage.poly) + list(stage.dpoly) + list(stage.numerator) + list(stage.denominator)
                if not all(math.isfinite(v) for v in values):
                    raise ModelError(f"code {code}: stage {name} holds nan or inf")
                if stage.numerator[0] != 1 or stage.denominator[0] != 1:
                    raise ModelError(f"code {code}: stage {name} has a filter without unit DC gain")
                if len(stage.denominator) > 1 and np.any(stage.poles().real >= 0):
                    raise ModelError(f"code {code}: stage {name} has a pole that is not stable")
        if len(self.noise_freq) < 2 or any(d <= 0 for d in np.diff(self.noise_freq)):
            raise ModelError("noise frequencies must rise and be at least two")
        for code, values in self.noise_density.items():
            if len(values) != len(self.noise_freq) or not all(v > 0 and math.isfinite(v) for v in values):
                raise ModelError(f"code {code}: noise density is not positive and finite at every point")

    # Stand-in for tests of the code that uses a model

    @classmethod
    def linear(cls, gains, transimpedance, pole_hz, noise_density, corner="linear"):
        """A model with no distortion: gains {code: V/V}, one pole on the output, flat input noise."""
        codes = {}
        for code, gain in gains.items():
            codes[code] = {
                "input": Stage([1.0]),
                "vi": Stage([gain / transimpedance]),
                "atten": Stage([1.0]),
                "sum": Stage([1.0]),
                "load": Stage([transimpedance]),
                "follower": Stage([1.0], denominator=[1.0, F_REF / pole_hz]),
                REPLICA: Stage([1.0]),
            }
        freq = [1e5, 1e10]
        return cls(corner, codes, freq, {code: [noise_density] * 2 for code in gains})


def _record(values, label):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ModelError(f"{label} must be a non-empty one-dimensional record")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{label} holds nan or inf")
    return array
