#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# characterise.py  --  loop model parameters from block simulations
# ------------------------------------------------------------------------------

import argparse
import math
import os
import random
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import ideal_loop # noqa: E402
import model      # noqa: E402
import waveforms  # noqa: E402

DECKS   = ROOT / "benches" / "model"
RINGAMP = ROOT / "cells" / "ringamp.spice"

FULL_SCALE_V = 0.9
PARAMS_FILE  = "model.params"

# the parameter file's names, as the loop model reads them
PARAM_NAMES = model.NAMES
ESTIMATES = ("noise_cs1", "noise_cs2", "noise_amp1", "noise_amp2")

# ideal coefficients: Cs1/Ci1, Cs2/Ci2 and Cd2/Ci2
K1 = ideal_loop.K1
K2 = ideal_loop.K2
D2 = ideal_loop.K2 * ideal_loop.A2

# ==============================================================================
# Stimulus
# ==============================================================================

# Seed 565 gave the smallest worst-case parameter error per unit residual of
# the first 1,000 seeds that hold three second steps against the DAC for
# each decision.
CLOCKS       = 40
SEED         = 565
LEVELS       = tuple(round(-0.75 + 0.1 * k, 2) for k in range(16))
Y_LIMIT      = 0.5
STEP_MARGIN  = 0.03
AGAINST_BIAS = 8
WARM_UP      = 3

# ==============================================================================
# Records, fit and checks
# ==============================================================================

HOLD_DELAY     = 0.25
DECISION_DELAY = 0.4
EDGE_BAND      = 0.2
PERIOD_SPREAD  = 0.05
DECIDED        = 0.8
CONDITION_MAX  = 200.0
MIN_AGAINST    = 3
REFINE_PASSES  = 20
REFINE_TOL     = 1e-12
FLICKER_AT     = 1e3
TAIL_MAX       = 0.02

# reltol of the steps deck, and the looser one that checks it
RELTOL       = 1e-4
LOOSE_RELTOL = 3e-4

# Comparator ramps: half span (V) and clocks per ramp. The fine ramp runs
# first about zero. Only when it misses a trip, as a mismatch offset would,
# the coarse ramp finds the trips to 1 mV and the centred one reads them.
FINE_RAMP     = (0.3e-3, 12)
COARSE_RAMP   = (25e-3, 50)
CENTRED_RAMP  = (0.75e-3, 30)

LOG_ERRORS = re.compile(r"error|warning|abort|too small|fail|could not|no such|"
                        r"not found|singular|cannot", re.IGNORECASE)
PLACEHOLDER = re.compile(r"@[A-Z]+@")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


class CharacteriseError(Exception):
    """A simulation, a record or a fit that cannot give a parameter."""


def clock_period(mode):
    return 200e-9 if float(mode) > 0.5 else 50e-9


# ------------------------------------------------------------------------------
# Input and decision sequence
# ------------------------------------------------------------------------------

def sequence(clocks=CLOCKS, seed=SEED):
    """Inputs u[n] (FS) and decisions v[n] of the open-loop steps.

    Each clock draws one of the level and decision pairs that keep the ideal
    y1 and y2 within Y_LIMIT and the ideal second step at least STEP_MARGIN
    from zero. Pairs whose second step runs against the DAC (same sign as v)
    or that take y1 beyond 0.3 FS are weighted up, because only those steps
    tell the second dead zone from the DAC. Only random() is drawn, whose
    sequence Python keeps for a given seed.
    """
    rng = random.Random(seed)
    y1 = y2 = 0.0
    inputs, decisions = [], []
    for _ in range(clocks):
        pairs = []
        for u in LEVELS:
            for v in (1, -1):
                next1 = y1 + K1 * (u - v)
                step2 = K2 * next1 - D2 * v
                next2 = y2 + step2
                if abs(next1) <= Y_LIMIT and abs(next2) <= Y_LIMIT and abs(step2) >= STEP_MARGIN:
                    weight = AGAINST_BIAS if step2 * v > 0 or abs(next1) > 0.3 else 1
                    pairs += [(u, v, next1, next2)] * weight
        if not pairs:
            raise CharacteriseError(f"sequence seed {seed}: no level keeps y1 and y2 in range")
        u, v, y1, y2 = pairs[int(rng.random() * len(pairs))]
        inputs.append(u)
        decisions.append(v)
    return np.array(inputs), np.array(decisions)


def _pwl(name, node, initial, changes, edge):
    lines = [f"{name:6s} {node} 0 PWL(0 {{{initial}}}"]
    level = initial
    for clocks, new in changes:
        lines.append(f"+ {{{clocks}*tclk}} {{{level}}} {{{clocks}*tclk+{edge}}} {{{new}}}")
        level = new
    lines[-1] += ")"
    return "\n".join(lines)


def sequence_sources(inputs, decisions):
    """PWL sources of the steps deck: u[k] from 0.75 tclk into clock k - 1,
    v[k] from the fall of CLK in clock k, starting from v = -1."""
    positive = [f"vcm{FULL_SCALE_V / 2 * u:+.4f}" for u in inputs]
    negative = [f"vcm{-FULL_SCALE_V / 2 * u:+.4f}" for u in inputs]
    high = ["vdd" if v > 0 else "0" for v in decisions]
    low  = ["0" if v > 0 else "vdd" for v in decisions]
    count = len(inputs)
    return "\n".join([
        "* generated by scripts/characterise.py from its fixed sequence",
        _pwl("Vinp", "inp_s", positive[0], [(k - 0.25, positive[k]) for k in range(1, count)], "1n"),
        _pwl("Vinn", "inn_s", negative[0], [(k - 0.25, negative[k]) for k in range(1, count)], "1n"),
        _pwl("Vv", "v_s", "0", [(k + 0.5, high[k]) for k in range(count)], "0.1n"),
        _pwl("Vvb", "vb_s", "vdd", [(k + 0.5, low[k]) for k in range(count)], "0.1n"),
    ]) + "\n"


# ------------------------------------------------------------------------------
# Decks and ngspice
# ------------------------------------------------------------------------------

def fill(template, values):
    """Template text with every @NAME@ replaced; a name left over is an error."""
    text = Path(template).read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = sorted(set(PLACEHOLDER.findall(text)))
    if left:
        raise CharacteriseError(f"{template}: nothing given for {' '.join(left)}")
    return text


def check_log(path):
    """Fail on any ngspice error or warning in a log."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no ngspice log")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if LOG_ERRORS.search(line):
            raise CharacteriseError(f"{path}:{number}: {line.strip()}")


def _child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(folder, name, text, extra=None):
    """Run one deck in its own folder; returns its CPU time (user plus system)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for file_name, content in (extra or {}).items():
        (folder / file_name).write_text(content)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"

    before = _child_cpu()
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                    stdout=handle, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise CharacteriseError("ngspice is not installed on this machine") from None
    cpu = _child_cpu() - before
    if result.returncode != 0:
        raise CharacteriseError(f"{deck}: ngspice exited with {result.returncode} (see {log})")
    check_log(log)
    return cpu


def _column_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def load(path, columns, min_rows=10):
    """Named columns of a wrdata file (single scale, with names) as arrays.

    The first column is the scale, which must never go backwards. Lines
    that start with # are comments.
    """
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise CharacteriseError(f"{path}: file is empty")
    names = [_column_name(name) for name in lines[0].split()]
    if len(set(names)) != len(names):
        raise CharacteriseError(f"{path}: repeated column names {' '.join(names)}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise CharacteriseError(f"{path}: missing column {', '.join(missing)} "
                                f"(header has {' '.join(names)})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise CharacteriseError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise CharacteriseError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise CharacteriseError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)
    if len(rows) < min_rows:
        raise CharacteriseError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise CharacteriseError(f"{path}: {names[0]} goes backwards")
    return {name: data[:, names.index(name)] for name in columns}


def ringamp_half():
    """The schematic half of the ring amplifier, as a file of its own."""
    text = RINGAMP.read_text()
    match = re.search(r"^\.subckt ringamp_half .*?^\.ends ringamp_half\s*$", text,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise CharacteriseError(f"{RINGAMP}: no ringamp_half subcircuit")
    return "* ringamp_half, as in cells/ringamp.spice\n" + match.group(0) + "\n"


# ------------------------------------------------------------------------------
# Integrator steps
# ------------------------------------------------------------------------------

def _edges(trace, name, rising, count, period):
    time, value = trace["time"], trace[name]
    try:
        vdd = waveforms.high_level(value, name)
    except waveforms.WaveformError as error:
        raise CharacteriseError(str(error)) from None
    edges = waveforms.crossings(time, value, vdd / 2, rising, EDGE_BAND * vdd)
    if len(edges) != count:
        raise CharacteriseError(f"{name} {'rises' if rising else 'falls'} {len(edges)} times, "
                                f"{count} expected")
    gaps = np.diff(edges)
    if len(gaps) and np.any(np.abs(gaps - period) > PERIOD_SPREAD * period):
        raise CharacteriseError(f"{name} edges {gaps.min() * 1e9:.2f} to {gaps.max() * 1e9:.2f} ns "
                                f"apart, not one clock of {period * 1e9:.0f} ns")
    return edges


def integrator_samples(trace, clocks, period):
    """Held y1[0..clocks] and y2[0..clocks] in FS.

    y1[k + 1] is read a quarter clock after ph2e falls in clock k, and y2[k]
    a quarter clock after ph1e falls in clock k: the held values, once the
    amplifier has taken back the kick of its top-plate switch and stopped.
    y1[0] is the record's first value.
    """
    time = trace["time"]
    ends2 = _edges(trace, "ph2e", False, clocks, period)
    ends1 = _edges(trace, "ph1e", False, clocks + 1, period)
    hold = HOLD_DELAY * period
    if ends1[-1] + hold > time[-1] or ends2[-1] + hold > time[-1]:
        raise CharacteriseError("record ends before the last held sample")
    y1 = (trace["y1p"] - trace["y1n"]) / FULL_SCALE_V
    y2 = (trace["y2p"] - trace["y2n"]) / FULL_SCALE_V
    held1 = np.concatenate(([y1[0]], np.interp(ends2 + hold, time, y1)))
    held2 = np.interp(ends1 + hold, time, y2)
    return held1, held2


def _condition(matrix):
    norms = np.linalg.norm(matrix, axis=0)
    if np.any(norms == 0):
        return math.inf
    return float(np.linalg.cond(matrix / norms))


def fit_steps(state, drive, decisions, gain, dac, with_deadzone, skip=WARM_UP):
    """Least-squares fit of one integrator's equation of the loop model.

    state holds the integrator's output at clocks 0..N, drive its input for
    each step (u[n], or y1[n + 1] for the second integrator) and decisions
    v[n]. The dead-zone and settle regressors take the ideal step, gain *
    drive - dac * v, and are then refined with the fitted step until the
    parameters stop moving. The DAC is fitted as dac_pos = -dac_neg, because
    with v = +1 or -1 only the two constant steps can be told apart, and
    offset holds their common part. Without with_deadzone, or with fewer than
    MIN_AGAINST steps against the DAC, the dead zone cannot be told from the
    DAC terms, which then carry it, and it is returned as zero with
    deadzone_folded set.
    """
    state = np.asarray(state, dtype=float)
    drive = drive_all = np.asarray(drive, dtype=float)
    decisions = decisions_all = np.asarray(decisions, dtype=float)
    count = len(drive)
    if len(state) != count + 1 or len(decisions) != count:
        raise CharacteriseError(f"fit: {len(state)} states, {count} inputs and "
                                f"{len(decisions)} decisions do not line up")
    if np.any(np.abs(decisions) != 1):
        raise CharacteriseError("fit: decisions must be +1 or -1")

    now, after = state[:-1][skip:], state[1:][skip:]
    drive, decisions = drive[skip:], decisions[skip:]
    names = ["leak", "gain", "dac", "offset"] + (["deadzone"] if with_deadzone else []) + ["settle"]
    if len(drive) < 3 * len(names):
        raise CharacteriseError(f"fit: {len(drive)} steps for {len(names)} parameters")

    step = gain * drive - dac * decisions
    if with_deadzone and _against(step, decisions) < MIN_AGAINST:
        return fit_steps(state, drive_all, decisions_all, gain, dac, False, skip) | \
            {"deadzone_folded": True}

    values = None
    for _ in range(REFINE_PASSES):
        columns = [-now, drive, -decisions, np.ones_like(drive)]
        if with_deadzone:
            columns.append(-np.sign(step))
        columns.append(-step * np.abs(step))
        matrix = np.column_stack(columns)
        condition = _condition(matrix)
        if not condition < CONDITION_MAX:
            raise CharacteriseError(f"fit: ill-conditioned (condition number {condition:.3g}, "
                                    f"limit {CONDITION_MAX:g})")
        solution, *_ = np.linalg.lstsq(matrix, after - now, rcond=None)
        fitted = dict(zip(names, solution))
        step = fitted["gain"] * drive - fitted["dac"] * decisions + fitted["offset"]
        if with_deadzone and _against(step, decisions) < MIN_AGAINST:
            return fit_steps(state, drive_all, decisions_all, gain, dac, False, skip) | \
                {"deadzone_folded": True}
        if values is not None and np.max(np.abs(solution - values)) < REFINE_TOL:
            break
        values = solution
    else:
        raise CharacteriseError(f"fit: the step regressors did not settle in {REFINE_PASSES} passes")

    residual = after - now - matrix @ solution
    return {
        "gain":     fitted["gain"],
        "dac_pos":  fitted["dac"],
        "dac_neg":  -fitted["dac"],
        "leak":     fitted["leak"],
        "offset":   fitted["offset"],
        "deadzone": fitted.get("deadzone", 0.0),
        "settle":   fitted["settle"],
        "fit_rms":  float(np.sqrt(np.mean(residual ** 2))),
        "deadzone_folded": not with_deadzone,
    }


def _against(step, decisions):
    """Steps that go the way of +v, against the DAC's pull."""
    return int(np.sum(np.sign(step) == decisions))


def fit_integrators(y1, y2, inputs, decisions, skip=WARM_UP):
    """Both integrators' parameters, by the names of the parameter file.

    Every first step has the sign of -v while |u| < 1 FS, so the first dead
    zone is carried by int1_dac_pos and int1_dac_neg and written as zero.
    """
    first = fit_steps(y1, inputs, decisions, K1, K1, False, skip)
    second = fit_steps(y2, y1[1:], decisions, K2, D2, True, skip)
    params = {}
    for prefix, fitted in (("int1", first), ("int2", second)):
        for name, value in fitted.items():
            params[f"{prefix}_{name}"] = value
    return params


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

def comparator_decisions(trace, period):
    """Input (V) at every rise of phc and the decision that follows it."""
    time = trace["time"]
    try:
        vdd = waveforms.high_level(trace["phc"], "phc")
    except waveforms.WaveformError as error:
        raise CharacteriseError(str(error)) from None
    rises = waveforms.crossings(time, trace["phc"], vdd / 2, True, EDGE_BAND * vdd)
    rises = rises[rises + DECISION_DELAY * period <= time[-1]]
    if len(rises) < 4:
        raise CharacteriseError(f"phc rises {len(rises)} times, too few decisions")
    inputs = np.interp(rises, time, trace["vin"])
    outputs = np.interp(rises + DECISION_DELAY * period, time, trace["vout"])
    undecided = np.abs(outputs) < DECIDED * vdd
    if np.any(undecided):
        first = int(np.argmax(undecided))
        raise CharacteriseError(f"comparator output {outputs[first]:.3f} V after the decision "
                                f"at {rises[first] * 1e9:.2f} ns, not a settled decision")
    return inputs, np.sign(outputs)


def trip_points(inputs, decisions):
    """Input at the rising trip (decision -1 to +1) and at the falling one.

    Each trip lies midway between the two inputs it falls between. Exactly
    one trip of each kind must be found, the rising one on a rising input
    and the falling one on a falling input, in either order, each with a
    decision of the old sign before it on the same ramp.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    if len(inputs) != len(decisions) or len(inputs) < 4:
        raise CharacteriseError("trip points: too few decisions")
    if np.any(np.abs(decisions) != 1):
        raise CharacteriseError("trip points: decisions must be +1 or -1")

    up, down = [], []
    for i in np.nonzero(np.diff(decisions))[0]:
        rising = decisions[i + 1] > 0
        moving = inputs[i + 1] - inputs[i]
        if rising != (moving > 0) or moving == 0:
            raise CharacteriseError(f"decision turns {'up' if rising else 'down'} between "
                                    f"{inputs[i] * 1e6:.2f} and {inputs[i + 1] * 1e6:.2f} uV, "
                                    f"against the ramp")
        if i == 0 or np.sign(inputs[i] - inputs[i - 1]) != np.sign(moving):
            raise CharacteriseError(f"decision turns at {inputs[i] * 1e6:.2f} uV at the start "
                                    f"of a ramp, so the trip lies outside it")
        (up if rising else down).append(0.5 * (inputs[i] + inputs[i + 1]))
    if len(up) != 1 or len(down) != 1:
        raise CharacteriseError(f"{len(up)} rising and {len(down)} falling trips, one of each "
                                f"needed")
    return up[0], down[0]


def comparator_params(trip_up, trip_down):
    return {"cmp_offset":     -0.5 * (trip_up + trip_down) / FULL_SCALE_V,
            "cmp_hysteresis": (trip_up - trip_down) / FULL_SCALE_V}


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def spectrum(trace):
    """Frequency and noise power density (V^2/Hz) of a .noise record."""
    frequency, density = trace["frequency"], trace["onoise_spectrum"]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise CharacteriseError("noise record: frequencies must rise from above zero")
    return frequency, density ** 2


def integrate(frequency, power, positive=True):
    """Integral of a density over frequency, trapezoids in log frequency.

    The part beyond the sweep is taken as a 1/f^2 roll-off, which leaves the
    top point's power times its frequency. That part must stay within
    TAIL_MAX of the whole.
    """
    weighted = power * frequency
    if np.any(weighted < 0):
        raise CharacteriseError("noise record holds a negative density")
    total = float(np.sum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(np.log(frequency))))
    total += weighted[-1]
    if not total > 0:
        if positive:
            raise CharacteriseError("noise record integrates to zero")
        return 0.0
    if weighted[-1] > TAIL_MAX * total:
        raise CharacteriseError(f"noise has not rolled off by {frequency[-1]:.3g} Hz "
                                f"({weighted[-1] / total:.1%} of the integral lies beyond)")
    return total


def amplifier_variance(frequency, power, period):
    """Per-clock white variance equivalent to an amplifier's .noise spectrum.

    The flicker part is the 1/f line through the spectrum at FLICKER_AT,
    clipped to the spectrum, and the white part is the rest. The auto-zero
    sample half a clock before the transfer ends doubles the white part and
    weights the flicker part by 4 sin^2(pi f T/2). A per-clock white sample
    of variance s^2 puts s^2/OSR in band, so the in-band estimate times the
    OSR is returned.
    """
    if not frequency[0] < FLICKER_AT < frequency[-1]:
        raise CharacteriseError(f"noise sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz "
                                f"does not hold {FLICKER_AT:g} Hz")
    corner = math.exp(np.interp(math.log(FLICKER_AT), np.log(frequency), np.log(power)))
    flicker = np.minimum(corner * FLICKER_AT / frequency, power)
    white = power - flicker
    cds = 4 * np.sin(np.pi * frequency * period / 2) ** 2
    variance = (2 * integrate(frequency, white, positive=False)
                + integrate(frequency, flicker * cds, positive=False))
    if not variance > 0:
        raise CharacteriseError("amplifier noise integrates to zero")
    return variance


def ktc_variance(sample, transfer_p, transfer_n):
    """Per-clock differential variance of one capacitor: both sides sampling
    alike, then the P and N transfers."""
    return 2 * sample + transfer_p + transfer_n


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def write_params(path, params, notes=()):
    lines = [f"# {line}" for line in notes]
    width = max(len(name) for name in PARAM_NAMES)
    for name in PARAM_NAMES:
        value = params[name]
        if not math.isfinite(value):
            raise CharacteriseError(f"{name} is not a finite number")
        if name in ESTIMATES:
            lines.append(f"# {name} is an estimate from .noise")
        lines.append(f"{name:{width}s} = {value:.7g}")
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Characterisation at one corner
# ------------------------------------------------------------------------------

def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise CharacteriseError(f"${name} is not set; run through signoff's command bench")
    return value


def _cmp_ramp(run_dir, fills, period, centre, ramp, label):
    span, clocks = ramp
    values = dict(fills, CENTRE=f"{centre:.9g}", SPAN=f"{span:.9g}", CLOCKS=clocks)
    folder = Path(run_dir) / f"cmp_{label}"
    cpu = run_deck(folder, "cmp_trip", fill(DECKS / "cmp_trip.sp", values))
    trace = load(folder / "trip.txt", ("time", "phc", "vin", "vout"))
    if trace["time"][-1] < (2 * clocks + 3) * period * (1 - PERIOD_SPREAD):
        raise CharacteriseError(f"{folder / 'trip.txt'} ends at {trace['time'][-1] * 1e9:.1f} ns")
    return comparator_decisions(trace, period), cpu


def characterise(mode, run_dir, loose=False):
    """Run every deck at the corner that the signoff environment names and
    return the parameters, the fit residuals and each deck's CPU time."""
    mode = float(mode)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    period = clock_period(mode)
    fills = {"HEADER": _environment("SIGNOFF_HEADER"), "NETLIST": _environment("SIGNOFF_NETLIST"),
             "ROOT": ROOT, "MODE": f"{mode:g}"}
    cpu = {}

    # integrator steps
    inputs, decisions = sequence()
    steps = dict(fills, SEQUENCE="sequence.inc", CLOCKS=len(inputs),
                 RELTOL=f"{LOOSE_RELTOL if loose else RELTOL:g}")
    folder = run_dir / "steps"
    cpu["steps"] = run_deck(folder, "int_steps", fill(DECKS / "int_steps.sp", steps),
                            {"sequence.inc": sequence_sources(inputs, decisions)})
    trace = load(folder / "steps.txt", ("time", "ph1e", "ph2e", "y1p", "y1n", "y2p", "y2n"))
    y1, y2 = integrator_samples(trace, len(inputs), period)
    params = fit_integrators(y1, y2, inputs, decisions)

    # comparator, fine ramp about zero, else coarse and centred ramps
    ramp = FINE_RAMP
    (ramp_in, ramp_out), cpu["cmp_fine"] = _cmp_ramp(run_dir, fills, period, 0.0, ramp, "fine")
    try:
        trips = trip_points(ramp_in, ramp_out)
    except CharacteriseError:
        (ramp_in, ramp_out), cpu["cmp_coarse"] = _cmp_ramp(run_dir, fills, period, 0.0,
                                                           COARSE_RAMP, "coarse")
        centre = 0.5 * sum(trip_points(ramp_in, ramp_out))
        ramp = CENTRED_RAMP
        (ramp_in, ramp_out), cpu["cmp_centred"] = _cmp_ramp(run_dir, fills, period, centre,
                                                            ramp, "centred")
        trips = trip_points(ramp_in, ramp_out)
    params.update(comparator_params(*trips))
    params["cmp_ramp_step"] = 2 * ramp[0] / ramp[1] / FULL_SCALE_V

    # amplifier noise, schematic half
    folder = run_dir / "noise_amp"
    cpu["noise_amp"] = run_deck(folder, "noise_amp",
                                fill(DECKS / "noise_amp.sp", dict(fills, RINGAMP="ringamp_half.spice")),
                                {"ringamp_half.spice": ringamp_half()})
    for index, gain in ((1, params["int1_gain"]), (2, params["int2_gain"])):
        frequency, power = spectrum(load(folder / f"noise_amp{index}.txt",
                                         ("frequency", "onoise_spectrum")))
        variance = amplifier_variance(frequency, power, period)
        params[f"noise_amp{index}"] = math.sqrt(variance) / (FULL_SCALE_V * gain)

    # kT/C of the sampling networks
    folder = run_dir / "ktc"
    cpu["ktc"] = run_deck(folder, "ktc", fill(DECKS / "ktc.sp", fills))
    for index in (1, 2):
        parts = [integrate(*spectrum(load(folder / f"ktc_cs{index}_{part}.txt",
                                          ("frequency", "onoise_spectrum"))))
                 for part in ("sample", "transfer_p", "transfer_n")]
        params[f"noise_cs{index}"] = math.sqrt(ktc_variance(*parts)) / FULL_SCALE_V

    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    notes = [
        f"{PARAMS_FILE}  --  Tahra loop model parameters, corner {corner}, mode {mode:g}",
        f"process {os.environ.get('SIGNOFF_PROCESS', '?')}, {os.environ.get('SIGNOFF_VDD', '?')} V, "
        f"{os.environ.get('SIGNOFF_TEMP', '?')} C, seed {os.environ.get('SIGNOFF_SEED') or 'none'}",
        "Generated by scripts/characterise.py; values in FS (0.9 V) unless named otherwise.",
        f"Integrator fit residuals {params['int1_fit_rms']:.3g} and {params['int2_fit_rms']:.3g} FS rms.",
        "The first dead zone is carried by int1_dac_pos and int1_dac_neg.",
    ] + ([
        "Too few second steps go against the DAC, so the second dead zone is carried "
        "by int2_dac_pos and int2_dac_neg.",
    ] if params["int2_deadzone_folded"] else []) + [
        f"Comparator trips read on a ramp of {params['cmp_ramp_step']:.3g} FS per decision.",
    ]
    if loose:
        notes.append(f"Steps deck run at the looser reltol of {LOOSE_RELTOL:g}.")
    write_params(run_dir / PARAMS_FILE, params, notes)
    for name, seconds in cpu.items():
        params[f"cpu_{name}_s"] = seconds
    return params


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop model parameters from block simulations.")
    parser.add_argument("--mode", default=os.environ.get("SIGNOFF_MODE"),
                        help="0 fast, 1 precise (default: $SIGNOFF_MODE)")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder for the decks and model.params (default: $SIGNOFF_DIR)")
    parser.add_argument("--loose", action="store_true",
                        help=f"steps deck at reltol {LOOSE_RELTOL:g}, to check the fit against it")
    args = parser.parse_args(argv)
    if args.mode is None or args.out is None:
        print("characterise: --mode and --out are needed outside signoff", file=sys.stderr)
        return 1
    try:
        results = characterise(float(args.mode), args.out, args.loose)
    except (CharacteriseError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    for name in PARAM_NAMES:
        print(f"param_{name} = {results[name]:.7g}")
    print(f"int1_fit_rms = {results['int1_fit_rms']:.4g}")
    print(f"int2_fit_rms = {results['int2_fit_rms']:.4g}")
    print(f"cmp_ramp_step = {results['cmp_ramp_step']:.4g}")
    for name, value in results.items():
        if name.startswith("cpu_"):
            print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
