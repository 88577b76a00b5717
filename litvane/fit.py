"""Fit the behavioural model from block runs at one corner, and compare it with the transistors.

    python3 -m litvane.fit --out DIR              (model bench: reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST)
    python3 -m litvane.fit --compare --out DIR    (model_pam5 bench: the model against the transistors on PAM-5)
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from litvane import measure, pam5
from litvane.model import CODES, F_REF, REPLICA, STAGES, Model, ModelError, Stage, filtered

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "litvane.spice"
STIMULUS = ROOT / "benches" / "stimulus.spi"
# the configurations' [spice] options; KLU wherever no .noise runs, which it does not support
OPTIONS = ".option reltol=1e-4 method=gear"
FAST = OPTIONS + " klu"
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")

# gain pins g2 g1 g0 of each code
CODE_BITS = {-6: (0, 0, 0), 0: (0, 0, 1), 6: (0, 1, 1), 12: (1, 1, 1)}
# gate swing of each code's DC sweep, 30% past full scale
SWEEP_VOLTS = {-6: 1.3, 0: 1.3, 6: 0.65, 12: 0.33}
SWEEP_POINTS = 131
POLY_ORDER = {"vi": 9, "atten": 5, "sum": 5, "load": 9, "follower": 9}
DYNAMIC_ORDER = 5
TONE_HZ = 15.625e6
TONE_VOLTS = 1.0
MODEL_RATE = 256 * TONE_HZ
# the dynamic terms come from a faster tone than the one the model is checked on
FIT_TONE_HZ = 25e6
FIT_PERIODS = (3, 3)
OFFSET_COPIES = 16

# transistor THD at the thd row's conditions, only where the model_thd_agreement row holds
THD_STEP = 0.2e-9
THD_STOP = 256e-9
# the thd bench's window: three periods to settle, one measured
THD_PERIODS = 1
THD_CORNERS = ("tt",)
# transistors on the PAM-5 record, read at the model's rate; a 0.1 ns step moves their SNDR by 0.1 dB
PAM5_STEP = 0.25e-9

# each block's input and output in the split's records
PAIRS = {"vi": ("v_g", "i_vi"), "atten": ("i_vi", "i_at"), "sum": ("i_at", "i_cg"),
         "load": ("i_cg", "v_l"), "follower": ("v_l", "v_o")}


class FitError(RuntimeError):
    """A block run that failed or gave a record the fit cannot use."""


# Decks

def split_cell():
    """The top cell with a zero-volt ammeter at the V/I, attenuator and common-gate outputs."""
    text = TOP.read_text()
    body = re.search(r"^\.subckt litvane (.*?)^\.ends", text, re.S | re.M)
    if body is None:
        raise FitError(f"{TOP}: no .subckt litvane")
    renames = {"xvi": {"dp": "vi_p", "dn": "vi_n"},
               "xatten": {"repn": "at_p", "repp": "at_n"},
               "xsum": {"lp": "cg_p", "ln": "cg_n"}}
    lines = []
    for line in body.group(0).splitlines():
        fields = line.split()
        if fields and fields[0] in renames:
            table = renames.pop(fields[0])
            fields = [fields[0]] + [table.get(node, node) for node in fields[1:-1]] + [fields[-1]]
            line = " ".join(fields)
        lines.append(line.replace(".subckt litvane ", ".subckt litvane_split ", 1))
    if renames:
        raise FitError(f"{TOP}: instances {sorted(renames)} not found")
    ammeters = ["* zero-volt ammeters, which leave the circuit as it is",
                "vam_vi_p vi_p dp 0", "vam_vi_n vi_n dn 0",
                "vam_at_p at_p repn 0", "vam_at_n at_n repp 0",
                "vam_cg_p lp cg_p 0", "vam_cg_n ln cg_n 0"]
    return "\n".join(lines[:-1] + ammeters + [lines[-1]]) + "\n"


def surroundings():
    """The bench surroundings every bench includes, less its own copies of the cells."""
    return "".join(line + "\n" for line in STIMULUS.read_text().splitlines()
                   if not line.lower().startswith(".include"))


def code_params(code):
    g2, g1, g0 = CODE_BITS[code]
    return f"alterparam bit0={g0}\nalterparam bit1={g1}\nalterparam bit2={g2}\nreset\n"


GAIN_PINS = """ven en 0 {vdd}
vg0 g0 0 {vdd*bit0}
vg1 g1 0 {vdd*bit1}
vg2 g2 0 {vdd*bit2}
.param bit0=1 bit1=0 bit2=0
"""

CURRENTS = ("i_vi = v.xdut.vam_vi_p#branch - v.xdut.vam_vi_n#branch",
            "i_at = v.xdut.vam_at_p#branch - v.xdut.vam_at_n#branch",
            "i_cg = v.xdut.vam_cg_p#branch - v.xdut.vam_cg_n#branch",
            "v_l = v(xdut.lp) - v(xdut.ln)",
            "v_o = v(outp) - v(outn)")


def dc_deck(header, netlist):
    """Gates driven by a floating source, so the input divider keeps the common mode."""
    lines = ["* Model fit: DC transfer of each block at the four gain codes",
             f".include {header}", FAST, f".include {netlist}", split_cell(), surroundings(),
             "xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane_split",
             "vsrcp srcp 0 0", "vsrcn srcn 0 0", "vdiff inp inn dc 0", GAIN_PINS,
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for code in CODES:
        span = SWEEP_VOLTS[code]
        lines += [code_params(code).rstrip(), f"dc vdiff {-span} {span} {2 * span / (SWEEP_POINTS - 1):.6g}",
                  "let v_g = v(inp) - v(inn)"]
        lines += [f"let {item}" for item in CURRENTS]
        lines.append(f"wrdata dc_{_tag(code)}.txt v_g i_vi i_at i_cg v_l v_o")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_deck(header, netlist):
    """Small-signal split and .noise at each code, from the bench's 50 ohm source, then from the replica port."""
    lines = ["* Model fit: small-signal split and input noise at the four gain codes",
             f".include {header}", OPTIONS, f".include {netlist}", split_cell(), surroundings(),
             "xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane_split",
             "* one differential source: the n side follows the p side inverted",
             "vinp srcp 0 dc 0 ac 0.5", "einn srcn 0 srcp 0 -1",
             "* replica port, off until its own run: i_repp - i_repn of 1 A",
             "irepacp 0 repp dc 0 ac 0", "irepacn 0 repn dc 0 ac 0 180", GAIN_PINS,
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    names = ("v_s = v(srcp) - v(srcn)", "v_g = v(inp) - v(inn)") + CURRENTS
    for index, code in enumerate(CODES):
        lines += [code_params(code).rstrip(), "ac dec 20 1meg 3g"]
        lines += [f"let {item}" for item in names]
        columns = []
        for item in names:
            name = item.split()[0]
            lines.append(f"let {name}_re = real({name})")
            lines.append(f"let {name}_im = imag({name})")
            columns += [f"{name}_re", f"{name}_im"]
        lines.append(f"wrdata ac_{_tag(code)}.txt " + " ".join(columns))
        # each noise run adds a spectrum plot and an integrated plot
        lines += ["noise v(outp,outn) vinp dec 10 1meg 1g", f"setplot noise{2 * index + 1}",
                  f"wrdata noise_{_tag(code)}.txt onoise_spectrum"]
        # the attenuator's share of the replica current at the fold nodes, main source off
        lines += ["alter @vinp[acmag] = 0", "alter @irepacp[acmag] = 0.5", "alter @irepacn[acmag] = 0.5",
                  "ac dec 20 1meg 3g", f"let {CURRENTS[1]}", "let i_at_re = real(i_at)", "let i_at_im = imag(i_at)",
                  f"wrdata replica_{_tag(code)}.txt i_at_re i_at_im",
                  "alter @vinp[acmag] = 0.5", "alter @irepacp[acmag] = 0", "alter @irepacn[acmag] = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def thd_deck(header, netlist):
    """The whole amplifier at the thd row's conditions, as the thd bench runs it."""
    lines = ["* Model check: THD of the transistors, 2 Vpp differential at 15.625 MHz, 0 dB code",
             f".include {header}", FAST, f".include {netlist}", f".include {TOP}", surroundings(),
             "xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane",
             "vinp srcp 0 dc 0 sin(0 0.5 15.625meg)", "vinn srcn 0 dc 0 sin(0 -0.5 15.625meg)", GAIN_PINS,
             ".save v(outp) v(outn)", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             f"tran {THD_STEP * 1e9:g}n {THD_STOP * 1e9:g}n 0 {THD_STEP * 1e9:g}n", "let vout = v(outp) - v(outn)",
             "wrdata thd.txt vout", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tone_deck(header, netlist):
    """The split at the 0 dB code with a full-scale tone, for the terms that grow with frequency."""
    settle, fitted = FIT_PERIODS
    stop = (settle + fitted) / FIT_TONE_HZ
    lines = ["* Model fit: each block's output at speed, full-scale tone, 0 dB code",
             f".include {header}", FAST, f".include {netlist}", split_cell(), surroundings(),
             "xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane_split",
             f"vinp srcp 0 dc 0 sin(0 {TONE_VOLTS / 2} {FIT_TONE_HZ:g})",
             f"vinn srcn 0 dc 0 sin(0 {-TONE_VOLTS / 2} {FIT_TONE_HZ:g})", GAIN_PINS,
             ".save v(outp) v(outn) v(inp) v(inn) v(xdut.lp) v(xdut.ln) " + " ".join(
                 f"v.xdut.vam_{block}_{side}#branch" for block in ("vi", "at", "cg") for side in "pn"),
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             f"tran 0.1n {stop * 1e9:.3f}n 0 0.1n", "let v_g = v(inp) - v(inn)"]
    lines += [f"let {item}" for item in CURRENTS]
    lines += ["wrdata tone.txt v_g i_vi i_at i_cg v_l v_o", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pam5_deck(header, netlist, hybrid_path, replica_path, stop):
    """The whole amplifier on the model's PAM-5 record, echo and replica, 0 dB code."""
    step = f"{PAM5_STEP * 1e9:g}n"
    lines = ["* Model check: the transistors on the model's PAM-5 record, 0 dB code",
             f".include {header}", FAST, f".include {netlist}", f".include {TOP}", surroundings(),
             "xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane",
             "ahyb %vd([hyb 0]) hybfile",
             f'.model hybfile filesource (file="{hybrid_path}" amploffset=[0] amplscale=[1] timeoffset=0',
             "+ timescale=1 timerelative=false amplstep=false)",
             "bhybp srcp 0 v = 0.5 * v(hyb)", "bhybn srcn 0 v = -0.5 * v(hyb)",
             "* the replica current into the pins, i_repp - i_repn as the model's",
             "adac %vd([dac 0]) dacfile",
             f'.model dacfile filesource (file="{replica_path}" amploffset=[0] amplscale=[1] timeoffset=0',
             "+ timescale=1 timerelative=false amplstep=false)",
             "bdacp 0 repp i = 0.5 * v(dac)", "bdacn 0 repn i = -0.5 * v(dac)", GAIN_PINS,
             ".save v(outp) v(outn)", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             f"tran {step} {stop * 1e9:.3f}n 0 {step}", "let vout = v(outp) - v(outn)", "wrdata pam5.txt vout",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transistor_record(folder, times):
    """The transistors' output at the model's sample times, their own output at rest taken off."""
    record = measure.load_wrdata(folder / "pam5.txt")
    if record["time"][-1] < times[-1] * (1 - 1e-9):
        raise FitError(f"the PAM-5 run ends at {record['time'][-1]:.4g} s, the record at {times[-1]:.4g} s")
    return np.interp(times, record["time"], record["vout"] - record["vout"][0])


def pam5_comparison(folder, header, netlist, model):
    """The model and the transistors on the same PAM-5 windows, noise left out of both."""
    v_in, current, far, windows = pam5.compare_stimulus(model)
    times = np.arange(v_in.size) / pam5.RATE
    pam5.write_pwl(folder / "pam5_hybrid.pwl", times, v_in)
    pam5.write_pwl(folder / "pam5_replica.pwl", times, current)
    run(folder, "pam5", pam5_deck(header, netlist, folder / "pam5_hybrid.pwl", folder / "pam5_replica.pwl",
                                  times[-1]))
    transistor = transistor_record(folder, times)
    model_output = model.respond(v_in, current, 0, pam5.RATE)
    np.save(folder / "pam5_records.npy", np.stack((v_in, current, model_output, transistor)))
    return pam5.compare(model_output, transistor, far, windows)


def print_comparison(result):
    for index, (model_db, transistor_db) in enumerate(zip(result.model_db, result.transistor_db), start=1):
        print(f"window{index}_model_db = {model_db:.3f}")
        print(f"window{index}_transistor_db = {transistor_db:.3f}")
    print(f"adc_phase_ns = {result.adc_phase / pam5.RATE * 1e9:.3f}")
    print(f"pam5_model_db = {result.model_db[result.worst_window]:.3f}")
    print(f"pam5_transistor_db = {result.transistor_db[result.worst_window]:.3f}")
    print(f"pam5_error_db = {result.error_db:.3f}")
    print(f"difference_db = {result.difference_db:.2f}")


def mismatch_header(header):
    """The corner's header with the kit's mismatch sections in place of its plain ones."""
    text = Path(header).read_text()
    swapped, count = re.subn(r"^(\.lib \S+corner(?:MOSlv|MOShv|RES|CAP)\.lib \w+?)$", r"\1_mismatch", text,
                             flags=re.M)
    if count != 4:
        raise FitError(f"{header}: found {count} of the four MOS, resistor and capacitor sections")
    return swapped


def offset_deck(header, netlist):
    """Copies of the amplifier at rest, each its own mismatch draw, half at the 0 dB code and half at +12 dB."""
    lines = ["* Model fit: output offset over mismatch copies", f".include {header}", FAST,
             f".include {netlist}", f".include {TOP}", "vsup vdd 0 {vdd}", "ven en 0 {vdd}",
             "vhigh high 0 {vdd}", "vlow low 0 0"]
    for code in (0, 12):
        g2, g1, g0 = ("high" if bit else "low" for bit in CODE_BITS[code])
        for copy in range(OFFSET_COPIES):
            name = f"{_tag(code)}_{copy}"
            lines += [
                f"x{name} vdd 0 inp{name} inn{name} repp{name} repn{name} outp{name} outn{name} ibias{name} "
                f"en {g0} {g1} {g2} litvane",
                f"cinp{name} inp{name} 0 10n", f"cinn{name} inn{name} 0 10n",
                f"irepp{name} 0 repp{name} dc 150u", f"rrepp{name} repp{name} 0 1meg",
                f"irepn{name} 0 repn{name} dc 150u", f"rrepn{name} repn{name} 0 1meg",
                f"iref{name} 0 ibias{name} dc 50u", f"rref{name} ibias{name} 0 1meg",
                f"cadc{name} outp{name} outn{name} 1p"]
    lines += [".control", "set numdgt=12", "op"]
    for code in (0, 12):
        for copy in range(OFFSET_COPIES):
            name = f"{_tag(code)}_{copy}"
            lines += [f"let offset = v(outp{name}) - v(outn{name})", f"echo \"offset {name} $&offset\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _tag(code):
    return f"m{-code}" if code < 0 else f"{code}"


# Running

def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for name in OSDI:
        path = osdi / f"{name}.osdi"
        if not path.is_file():
            raise FitError(f"{path}: no such file")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log + f"\nngspice cpu seconds: {cpu:.1f}\n")
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|too small|aborted|stepping failed|no such vector", line, re.I)]
    if result.returncode != 0 or bad:
        raise FitError(f"{name}: ngspice failed (exit {result.returncode}): {bad[:3]}; see {folder / name}.log")
    return log


# Fitting

def fit_poly(x, y, order, label):
    """Coefficients c_1..c_order of y - y(0) = sum c_k (x - x(0))^k over the sweep, and its input range."""
    zero = np.argmin(np.abs(x))
    dx = x - x[zero]
    dy = y - y[zero]
    scale = np.max(np.abs(dx))
    if scale == 0:
        raise FitError(f"{label}: the sweep did not move its input")
    powers = np.stack([(dx / scale) ** k for k in range(1, order + 1)], axis=1)
    coefficients, *_ = np.linalg.lstsq(powers, dy, rcond=None)
    residual = dy - powers @ coefficients
    error = float(np.max(np.abs(residual)) / np.max(np.abs(dy)))
    poly = [float(c / scale ** k) for k, c in enumerate(coefficients, start=1)]
    return poly, error, [float(dx.min()), float(dx.max())]


def fit_dynamic(stage, x, y, rate, window, label):
    """e_2..e_K of q(x) such that y = H * (p(x) + d/dt q(x)), least squares over the window.

    The fundamental's own gain and phase error is left to two spare columns, so that only the harmonics set q.
    """
    scale = np.max(np.abs(x))
    if scale == 0:
        raise FitError(f"{label}: the tone did not reach this block")
    unit = x / scale
    residual = y - filtered(stage.static(x), rate, stage)
    columns = [filtered(unit, rate, stage), filtered(np.gradient(unit, 1.0 / rate), rate, stage)]
    columns += [filtered(np.gradient(unit ** k, 1.0 / rate), rate, stage)
                for k in range(2, DYNAMIC_ORDER + 1)]
    matrix = np.stack([column[window] for column in columns], axis=1)
    solution, *_ = np.linalg.lstsq(matrix, residual[window], rcond=None)
    left = residual[window] - matrix @ solution
    error = float(np.sqrt(np.mean(left ** 2) / np.mean(y[window] ** 2)))
    return [0.0] + [float(e / scale ** k) for k, e in zip(range(2, DYNAMIC_ORDER + 1), solution[2:])], error


# rational fits tried for each block's filter, (zeros, poles), simplest first
ORDERS = ((0, 1), (1, 1), (0, 2), (1, 2), (2, 2), (2, 3), (3, 3), (3, 4))
# a higher order is taken only if it cuts the error by this factor
ORDER_GAIN = 0.8
DYNAMICS_LIMIT = 1.5e9
FIT_PASSES = 8


def fit_rational(freq, h, zeros, poles):
    """N(s) / D(s) with N(0) = D(0) = 1 following h(f) scaled to unit gain at its lowest point, s = jf / F_REF.

    Each pass solves N - h D = 0 by least squares, weighted by the last pass's 1 / |D| (Sanathanan and
    Koerner). Returns (numerator, denominator, rms error of the complex logarithm).
    """
    keep = freq <= DYNAMICS_LIMIT
    s = 1j * freq[keep] / F_REF
    # scale by the lowest point's magnitude and sign only, so that its small phase stays in the fit
    target = h[keep] / (abs(h[0]) * np.sign(h[0].real))
    weight = np.ones(s.size)
    for _ in range(FIT_PASSES):
        columns = [s ** k for k in range(1, zeros + 1)] + [-target * s ** k for k in range(1, poles + 1)]
        matrix = np.stack(columns, axis=1) * weight[:, None]
        right = (target - 1) * weight
        solution = np.linalg.lstsq(np.concatenate((matrix.real, matrix.imag)),
                                   np.concatenate((right.real, right.imag)), rcond=None)[0]
        numerator = [1.0] + [float(c) for c in solution[:zeros]]
        denominator = [1.0] + [float(c) for c in solution[zeros:]]
        weight = 1 / np.abs(np.polyval(denominator[::-1], s))
    fitted = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)
    return numerator, denominator, float(np.sqrt(np.mean(np.abs(np.log(fitted / target)) ** 2)))


def fit_dynamics(freq, h, label):
    """The simplest stable rational fit of h, unless a higher order does clearly better."""
    best = None
    for zeros, poles in ORDERS:
        numerator, denominator, error = fit_rational(freq, h, zeros, poles)
        if np.any(Stage([1.0], numerator, denominator).poles().real >= 0):
            continue
        if best is None or error < ORDER_GAIN * best[2]:
            best = (numerator, denominator, error)
    if best is None:
        raise FitError(f"{label}: no stable fit of the ac response")
    return best


def fit_model(folder, corner):
    notes = {}
    codes = {}
    for code in CODES:
        tag = _tag(code)
        dc = measure.load_wrdata(folder / f"dc_{tag}.txt")
        ac = measure.load_wrdata(folder / f"ac_{tag}.txt")
        freq = ac["frequency"]
        phasor = {name: ac[f"{name}_re"] + 1j * ac[f"{name}_im"]
                  for name in ("v_s", "v_g", "i_vi", "i_at", "i_cg", "v_l", "v_o")}

        # static transfer of each block from its own input to its output
        stages = {}
        input_gain = abs(phasor["v_g"][0] / phasor["v_s"][0])
        numerator, denominator, error = fit_dynamics(freq, phasor["v_g"] / phasor["v_s"], f"{tag} input")
        stages["input"] = Stage([float(input_gain)], numerator, denominator)
        notes[f"{tag}.input"] = {"gain": float(input_gain), "filter_fit_error": error}
        for name, (source, target) in PAIRS.items():
            poly, poly_error, span = fit_poly(dc[source], dc[target], POLY_ORDER[name], f"{tag} {name}")
            numerator, denominator, error = fit_dynamics(freq, phasor[target] / phasor[source], f"{tag} {name}")
            stages[name] = Stage(poly, numerator, denominator, span=span)
            notes[f"{tag}.{name}"] = {"poly_fit_error": poly_error, "filter_fit_error": error,
                                      "poles_mhz": [[round(p.real / 1e6, 1), round(p.imag / 1e6, 1)]
                                                    for p in stages[name].poles()]}

        stages[REPLICA], error = fit_replica(freq, measure.load_wrdata(folder / f"replica_{tag}.txt"), tag)
        notes[f"{tag}.replica"] = {"gain": stages[REPLICA].slope, "filter_fit_error": error,
                                   "poles_mhz": [[round(p.real / 1e6, 1), round(p.imag / 1e6, 1)]
                                                 for p in stages[REPLICA].poles()]}
        codes[code] = stages

    # terms that grow with frequency, from the tone at the 0 dB code
    tone = measure.load_wrdata(folder / "tone.txt")
    settle, fitted = FIT_PERIODS
    rate = 64 * (settle + fitted) * FIT_TONE_HZ * 2
    stop = (settle + fitted) / FIT_TONE_HZ
    grid = np.arange(int(round(stop * rate))) / rate
    window = grid >= settle / FIT_TONE_HZ
    for name, (source, target) in PAIRS.items():
        x = np.interp(grid, tone["time"], tone[source] - tone[source][0])
        y = np.interp(grid, tone["time"], tone[target] - tone[target][0])
        dpoly, error = fit_dynamic(codes[0][name], x, y, rate, window, f"tone {name}")
        notes[f"0.{name}"]["dynamic_fit_error"] = error
        for code in CODES:
            ratio = codes[code][name].slope / codes[0][name].slope if name == "atten" else 1.0
            codes[code][name].dpoly = [ratio * e for e in dpoly]

    noise_freq, density = fit_noise(folder)
    return Model(corner, codes, noise_freq, density, notes=notes)


def fit_replica(freq, record, label):
    """The replica current's share that reaches the summing stage, 1 - i_at / i_rep, from the replica port's run."""
    if record["frequency"].shape != freq.shape or not np.allclose(record["frequency"], freq):
        raise FitError(f"{label}: the replica run has other frequencies than the main ac run")
    share = 1 - (record["i_at_re"] + 1j * record["i_at_im"])
    numerator, denominator, error = fit_dynamics(freq, share, f"{label} replica")
    return Stage([float(abs(share[0]) * np.sign(share[0].real))], numerator, denominator), error


def input_density(noise, ac):
    """Output noise density of a .noise run over the source-to-output gain of the ac run at its code."""
    gain = np.abs((ac["v_o_re"] + 1j * ac["v_o_im"]) / (ac["v_s_re"] + 1j * ac["v_s_im"]))
    freq = noise["frequency"]
    if freq[0] < ac["frequency"][0] or freq[-1] > ac["frequency"][-1]:
        raise FitError("the noise run reaches past the ac run's frequencies")
    return freq, noise["onoise_spectrum"] / np.interp(freq, ac["frequency"], gain)


def fit_noise(folder):
    """Input-referred density at every code, each from its own code's noise and ac runs."""
    noise_freq = None
    density = {}
    for code in CODES:
        tag = _tag(code)
        freq, values = input_density(measure.load_wrdata(folder / f"noise_{tag}.txt"),
                                     measure.load_wrdata(folder / f"ac_{tag}.txt"))
        if noise_freq is not None and not np.allclose(freq, noise_freq):
            raise FitError(f"the noise run at code {code} has other frequencies than the others")
        noise_freq = list(freq)
        density[code] = list(values)
    return noise_freq, density


def offsets(log):
    values = {0: [], 12: []}
    for code, copy, value in re.findall(r"^offset (\d+)_(\d+) (\S+)$", log, re.M):
        values[int(code)].append(float(value))
    for code, found in values.items():
        if len(found) != OFFSET_COPIES:
            raise FitError(f"offset run printed {len(found)} of {OFFSET_COPIES} outputs at code {code}")
    return {code: float(np.std(found, ddof=1)) for code, found in values.items()}


def model_thd(model, code=0):
    periods = 11
    count = int(periods * MODEL_RATE / TONE_HZ)
    t = np.arange(count) / MODEL_RATE
    v_in = TONE_VOLTS * np.sin(2 * np.pi * TONE_HZ * t)
    v_out = model.respond(v_in, np.zeros_like(v_in), code, MODEL_RATE)
    return measure.thd_dbc(t, v_out, TONE_HZ), measure.harmonics_dbc(t, v_out, TONE_HZ, count=7)


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m litvane.fit")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--compare", action="store_true",
                        help="fit without the offset copies, then run the model and the transistors on the "
                             "PAM-5 windows (the model_pam5 bench)")
    parser.add_argument("--record-corners", default="",
                        help="corners at which the model bench also runs the PAM-5 comparison (comma list, or "
                             "all); signoff runs it in the model_pam5 bench instead")
    options = parser.parse_args(argv)
    for name in ("out", "header", "netlist"):
        if not getattr(options, name):
            parser.error(f"--{name} is needed (or $SIGNOFF_{name.upper()})")
    folder = Path(options.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(options.header).resolve(), Path(options.netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            parser.error(f"{path}: no such file")

    spiceinit(folder)
    run(folder, "dc", dc_deck(header, netlist))
    run(folder, "ac", ac_deck(header, netlist))
    run(folder, "tone", tone_deck(header, netlist))
    if options.compare:
        model = fit_model(folder, options.corner)
        model.save(folder / "model.json")
        print_comparison(pam5_comparison(folder, header, netlist, model))
        return 0

    (folder / "header_mismatch.spice").write_text(mismatch_header(header))
    sigma = offsets(run(folder, "offset", offset_deck(folder / "header_mismatch.spice", netlist)))
    model = fit_model(folder, options.corner)
    model.offset_sigma = sigma[0]
    model.notes["offset_sigma_12"] = sigma[12]
    model.save(folder / "model.json")

    gains = {code: 20 * math.log10(model.gain(code)) for code in CODES}
    for code in CODES:
        print(f"gain_{_tag(code)}_db = {gains[code]:.4f}")
    for name, value in measure.gain_steps_db(gains).items():
        print(f"{name}_db = {value:.4f}")
    print(f"zt_kohm = {model.transimpedance(0) / 1e3:.4f}")
    print(f"offset_sigma_mv = {1e3 * sigma[0]:.3f}")
    print(f"offset_sigma_12_mv = {1e3 * sigma[12]:.3f}")
    print(f"noise_10m_12_nv = {1e9 * model.input_noise(10e6, 12):.3f}")

    thd, harmonics = model_thd(model)
    print(f"thd_model_dbc = {thd:.3f}")
    for order in (2, 3, 5):
        print(f"hd{order}_model_dbc = {harmonics[order]:.2f}")
    record = pam5.model_sndr(model, code=0)
    print(f"pam5_sndr_db = {record.sndr_db:.3f}")
    print(f"pam5_offset_mv = {1e3 * record.offset:.3f}")
    print(f"pam5_sndr_no_offset_db = {pam5.model_sndr(model, code=0, offset=0.0).sndr_db:.3f}")
    print(f"pam5_replica_peak_ua = {1e6 * record.replica_peak:.1f}")
    print("pam5 replica coefficients: " + " ".join(str(c) for c in record.coefficients))

    if options.corner in THD_CORNERS:
        run(folder, "thd", thd_deck(header, netlist))
        record = measure.load_wrdata(folder / "thd.txt")
        transistor = measure.thd_dbc(record["time"], record["vout"], TONE_HZ, periods=THD_PERIODS)
        print(f"thd_transistor_dbc = {transistor:.3f}")
        print(f"thd_error_db = {abs(thd - transistor):.3f}")
    else:
        print(f"transistor THD: not run at {options.corner}, only at {', '.join(THD_CORNERS)}, "
              "where the model_thd_agreement row holds")
    corners = options.record_corners.split(",")
    if "all" in corners or options.corner in corners:
        print_comparison(pam5_comparison(folder, header, netlist, model))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FitError, ModelError, measure.MeasurementError) as error:
        print(f"model fit failed: {error}", file=sys.stderr)
        sys.exit(1)
