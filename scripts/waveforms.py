#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# waveforms.py  --  integrator settling and start-up figures
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

SETTLE_COLUMNS  = ("time", "phase", "yp", "yn", "vcm")
STARTUP_COLUMNS = ("time", "clk", "vdd", "y1p", "y1n", "y2p", "y2n", "vcm")

MIN_ROWS   = 10
EDGE_BAND  = 0.2
MIN_SWING  = 0.1

WARM_UP_PHASES  = 16
MIN_PHASES      = 4
SETTLE_START    = 20e-9
TAIL            = 2e-9
BOTH_SIGNS_STEP = 0.3

SAMPLE_LEAD     = 1e-9
FINAL_SPAN      = 0.1
PERIOD_SPREAD   = 0.05
RAMP_START      = 0.05
PIN_MARGIN      = 0.1
CM_BAND         = 0.05
DIFF_BAND       = 0.7
SUPPLY_FRACTION = 0.95
MIN_SETTLED     = 16


class WaveformError(Exception):
    """A record that cannot give a figure."""


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def _column_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def load_record(path, columns):
    """Named columns of a wrdata file (single scale, with names) as arrays."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = path.read_text().splitlines()

    header = next((i for i, line in enumerate(lines) if line.strip()), None)
    if header is None:
        raise WaveformError(f"{path}: file is empty")
    fields = lines[header].split()
    if all(_is_number(field) for field in fields):
        raise WaveformError(f"{path}: first line holds numbers, not names "
                            f"(the deck must set wr_vecnames)")
    names = [_column_name(name) for name in fields]
    for name in set(names):
        if names.count(name) > 1:
            raise WaveformError(f"{path}: column {name} appears {names.count(name)} times "
                                f"(the deck must set wr_singlescale)")
    missing = [name for name in columns if name not in names]
    if missing:
        raise WaveformError(f"{path}: missing column {', '.join(missing)} "
                            f"(header has {' '.join(names)})")

    rows = []
    for number, line in enumerate(lines[header + 1:], start=header + 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
        if not all(np.isfinite(row)):
            raise WaveformError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)

    if len(rows) < MIN_ROWS:
        raise WaveformError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} needed")
    data = np.array(rows)
    trace = {name: data[:, names.index(name)] for name in columns}
    if np.any(np.diff(trace["time"]) < 0):
        raise WaveformError(f"{path}: time goes backwards")
    return trace


# ------------------------------------------------------------------------------
# Edges and windows
# ------------------------------------------------------------------------------

def crossings(time, value, level, rising, band):
    """Interpolated times where value crosses level in one direction.

    A crossing counts only once the signal has been beyond level by band on
    the far side since the last one, so noise near the level gives one edge.
    """
    if rising:
        candidates = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
        beyond = value < level - band
    else:
        candidates = np.nonzero((value[:-1] > level) & (value[1:] <= level))[0]
        beyond = value > level + band
    seen = np.concatenate(([0], np.cumsum(beyond)))

    times = []
    last = 0
    for i in candidates:
        if seen[i + 1] > seen[last]:
            fraction = (level - value[i]) / (value[i + 1] - value[i])
            times.append(time[i] + fraction * (time[i + 1] - time[i]))
            last = i + 1
    return np.array(times)


def window(time, value, start, end):
    """Samples of value inside [start, end], both ends interpolated."""
    inside = (time > start) & (time < end)
    return np.concatenate(([np.interp(start, time, value)], value[inside],
                           [np.interp(end, time, value)]))


def high_level(value, name):
    """Level of the upper half of a logic signal."""
    low, high = value.min(), value.max()
    if high - low < MIN_SWING:
        raise WaveformError(f"{name} does not toggle")
    return float(np.median(value[value > 0.5 * (low + high)]))


# ------------------------------------------------------------------------------
# Integrator settling
# ------------------------------------------------------------------------------

def integrating_phases(trace):
    """(start, end) of every complete integrating phase, in order."""
    time, phase = trace["time"], trace["phase"]
    vdd = high_level(phase, "phase")
    edges = sorted([(t, True) for t in crossings(time, phase, vdd / 2, True, EDGE_BAND * vdd)]
                   + [(t, False) for t in crossings(time, phase, vdd / 2, False, EDGE_BAND * vdd)])

    # A pulse that crosses VDD/2 without clearing the edge band gives two
    # edges of one direction in a row, and no phase can be trusted across it.
    for (first, rising), (second, again) in zip(edges, edges[1:]):
        if rising == again:
            raise WaveformError(f"phase {'rises' if rising else 'falls'} through VDD/2 at "
                                f"{first * 1e9:.3f} ns and again at {second * 1e9:.3f} ns "
                                f"(a runt pulse)")

    return [(start, end) for (start, rising), (end, _) in zip(edges, edges[1:]) if rising]


def settle_figures(trace, skip=WARM_UP_PHASES, both_signs=False):
    """Settling, tail, common-mode and step figures, in mV, by name."""
    phases = integrating_phases(trace)
    if len(phases) - skip < MIN_PHASES:
        raise WaveformError(f"{len(phases)} complete integrating phases, "
                            f"{skip + MIN_PHASES} needed ({skip} warm-up and "
                            f"{MIN_PHASES} measured)")

    time = trace["time"]
    y = trace["yp"] - trace["yn"]
    common = (trace["yp"] + trace["yn"]) / 2 - trace["vcm"]
    ends = np.interp([end for _, end in phases], time, y)

    settle, tail, cm, steps = [], [], [], []
    for index in range(skip, len(phases)):
        start, end = phases[index]
        if end - start < SETTLE_START:
            raise WaveformError(f"integrating phase from {start * 1e9:.3f} ns lasts "
                                f"{(end - start) * 1e9:.3f} ns, shorter than "
                                f"{SETTLE_START * 1e9:.0f} ns")
        settle.append(np.max(np.abs(window(time, y, start + SETTLE_START, end) - ends[index])))
        tail.append(np.ptp(window(time, y, end - TAIL, end)))
        cm.append(abs(np.interp(end, time, common)))
        if index > 0:
            steps.append(ends[index] - ends[index - 1])

    steps = np.array(steps)
    if both_signs and not (steps.max() >= BOTH_SIGNS_STEP and steps.min() <= -BOTH_SIGNS_STEP):
        raise WaveformError(f"steps of both signs of at least {BOTH_SIGNS_STEP} V needed, "
                            f"measured steps run from {1000 * steps.min():.1f} to "
                            f"{1000 * steps.max():.1f} mV")

    return {"settle_error_mv": 1000 * max(settle),
            "tail_pp_mv":      1000 * max(tail),
            "cm_error_mv":     1000 * max(cm),
            "step_min_mv":     1000 * steps.min(),
            "step_max_mv":     1000 * steps.max()}


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def bench_check(trace):
    """Fail unless the record opens at the supply ramp and no pin leads the supply."""
    time, vdd = trace["time"], trace["vdd"]
    if vdd[0] > RAMP_START * vdd[-1]:
        raise WaveformError(f"the supply opens at {vdd[0]:.3f} V, so the record does not "
                            f"start with the supply ramp")
    for name in ("clk", "vcm"):
        above = trace[name] - vdd
        worst = int(np.argmax(above))
        if above[worst] > PIN_MARGIN:
            raise WaveformError(f"{name} stands {1000 * above[worst]:.0f} mV above the supply "
                                f"at {time[worst] * 1e6:.4f} us, so the bench drives it from "
                                f"outside the supply")


def clock_samples(trace):
    """Instants 1 ns before each rising clk edge since the record opened, clock 1 first.

    Edges are found against the clock's final level. The pulses ahead of the
    first one found, which a clock driven from the ramping supply keeps under
    half that level, still count: they are placed whole periods before it.
    """
    time, clk = trace["time"], trace["clk"]

    # The clock's level comes from the end of the record, where the supply
    # has settled, so that early edges are judged against the final level.
    final = clk[time >= time[-1] - FINAL_SPAN * (time[-1] - time[0])]
    high = final.max()
    if high - final.min() < MIN_SWING:
        raise WaveformError("clk does not toggle in the last "
                            f"{100 * FINAL_SPAN:.0f} % of the record")
    edges = crossings(time, clk, high / 2, True, EDGE_BAND * high)
    if len(edges) < 2:
        raise WaveformError(f"clk has {len(edges)} rising edges, at least 2 needed")

    periods = np.diff(edges)
    period = float(np.median(periods))
    if np.any(np.abs(periods - period) > PERIOD_SPREAD * period):
        raise WaveformError(f"clk periods run from {periods.min() * 1e9:.2f} to "
                            f"{periods.max() * 1e9:.2f} ns, so its clocks cannot be counted")
    before = int(np.floor((edges[0] - time[0] - SAMPLE_LEAD) / period))
    edges = np.concatenate((edges[0] - period * np.arange(before, 0, -1), edges))
    return edges - SAMPLE_LEAD


def startup_figures(trace):
    """First clock from which every sample is in band, and final CM errors."""
    bench_check(trace)
    time = trace["time"]
    instants = clock_samples(trace)
    sample = {name: np.interp(instants, time, trace[name]) for name in STARTUP_COLUMNS[2:]}

    cm1 = (sample["y1p"] + sample["y1n"]) / 2 - sample["vcm"]
    cm2 = (sample["y2p"] + sample["y2n"]) / 2 - sample["vcm"]
    diff1 = sample["y1p"] - sample["y1n"]
    diff2 = sample["y2p"] - sample["y2n"]
    supply = SUPPLY_FRACTION * trace["vdd"][-1]
    in_band = ((np.abs(cm1) <= CM_BAND) & (np.abs(cm2) <= CM_BAND)
               & (np.abs(diff1) <= DIFF_BAND) & (np.abs(diff2) <= DIFF_BAND)
               & (sample["vdd"] >= supply) & (instants >= time[0]))

    clocks = len(instants)
    if not in_band[-1]:
        raise WaveformError(
            f"never settled: the sample of clock {clocks} is out of band "
            f"(cm1 {1000 * cm1[-1]:.1f} mV, cm2 {1000 * cm2[-1]:.1f} mV, "
            f"y1 {1000 * diff1[-1]:.1f} mV, y2 {1000 * diff2[-1]:.1f} mV, "
            f"vdd {sample['vdd'][-1]:.3f} V)")
    outside = np.nonzero(~in_band)[0]
    start_cycles = int(outside[-1]) + 2 if len(outside) else 1
    if clocks - start_cycles < MIN_SETTLED:
        raise WaveformError(f"record too short: {clocks - start_cycles} samples follow "
                            f"clock {start_cycles}, {MIN_SETTLED} needed")

    return {"start_cycles": start_cycles,
            "final_cm1_mv": 1000 * cm1[-1],
            "final_cm2_mv": 1000 * cm2[-1]}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def figures(mode, path, skip=WARM_UP_PHASES, both_signs=False):
    """Figures of one mode, by name."""
    if mode == "settle":
        return settle_figures(load_record(path, SETTLE_COLUMNS), skip, both_signs)
    if mode == "startup":
        return startup_figures(load_record(path, STARTUP_COLUMNS))
    raise WaveformError(f"unknown mode {mode}")


def _count(text):
    value = int(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"{text} is negative")
    return value


def main(argv=None):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR, else the current folder)")
    parser = argparse.ArgumentParser(description="Settling and start-up figures of a record.")
    modes = parser.add_subparsers(dest="mode", required=True)

    settle = modes.add_parser("settle", parents=[common],
                              help="integrator settling, tail and common mode")
    settle.add_argument("--file", default="settle.txt",
                        help="record, relative to the run folder (default: settle.txt)")
    settle.add_argument("--skip", type=_count, default=WARM_UP_PHASES,
                        help=f"warm-up phases left out (default: {WARM_UP_PHASES})")
    settle.add_argument("--both-signs", action="store_true",
                        help=f"require steps of both signs of {BOTH_SIGNS_STEP} V or more")

    startup = modes.add_parser("startup", parents=[common],
                               help="clocks to a settled operating point")
    startup.add_argument("--file", default="startup.txt",
                         help="record, relative to the run folder (default: startup.txt)")
    args = parser.parse_args(argv)

    run_dir = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ".")
    path = run_dir / args.file
    try:
        if args.mode == "settle":
            results = figures("settle", path, args.skip, args.both_signs)
        else:
            results = figures("startup", path)
    except WaveformError as error:
        print(f"waveforms: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
