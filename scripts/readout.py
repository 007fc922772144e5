#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# readout.py  --  decimated readings of a transistor bitstream
# ------------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT   = Path(__file__).resolve().parent.parent
RTL    = ROOT / "rtl" / "sinc3.sv"
READER = ROOT / "tb" / "sinc3_reader.sv"

COLUMNS        = ("time", "clk", "dout", "ph1e", "uin", "mark")
SUPPLY_COLUMN  = "vdd"
FULL_SCALE_V   = 0.9
RATIO          = 64
READING_CLOCKS = 256
SINE_CLOCKS    = 1024
FIRST_WORD     = 4
LATENCY        = 3
MIN_ROWS       = 10
MARK_LEVEL     = 0.5
MARK_BAND      = 0.2
EDGE_BAND      = 0.2
LEVEL_BAND     = 1e-4
RIPPLE_MIN_V   = 0.05

SEGMENTS = {"dc": 3, "fullscale": 2, "ripple": 4, "sine": 1}

Segment = namedtuple("Segment", "index level value swing")


class ReadoutError(Exception):
    """A record or a run that cannot give a reading."""


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def _column_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def load_tran(path, columns=COLUMNS):
    """Columns of a wrdata file (single scale, with names) as arrays."""
    path = Path(path)
    if not path.is_file():
        raise ReadoutError(f"{path}: no such file")
    lines = path.read_text().splitlines()

    header = next((i for i, line in enumerate(lines) if line.strip()), None)
    if header is None:
        raise ReadoutError(f"{path}: file is empty")
    names = [_column_name(name) for name in lines[header].split()]
    for name in set(names):
        if names.count(name) > 1:
            raise ReadoutError(f"{path}: column {name} appears {names.count(name)} times")
    missing = [name for name in columns if name not in names]
    if missing:
        raise ReadoutError(f"{path}: missing column {', '.join(missing)} "
                           f"(header has {' '.join(names)})")

    rows = []
    for number, line in enumerate(lines[header + 1:], start=header + 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise ReadoutError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ReadoutError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
        if not all(np.isfinite(row)):
            raise ReadoutError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)

    if len(rows) < MIN_ROWS:
        raise ReadoutError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} needed")
    data = np.array(rows)
    trace = {name: data[:, names.index(name)] for name in columns}
    if np.any(np.diff(trace["time"]) < 0):
        raise ReadoutError(f"{path}: time goes backwards")
    return trace


# ------------------------------------------------------------------------------
# Edges and bits
# ------------------------------------------------------------------------------

def supply_level(trace):
    """High level of clk, taken as VDD."""
    clk = trace["clk"]
    low, high = clk.min(), clk.max()
    if high - low < 0.1:
        raise ReadoutError("clk does not toggle")
    return float(np.median(clk[clk > 0.5 * (low + high)]))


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


def clock_edges(trace):
    """Rising CLK edges and the DOUT bit at each."""
    vdd = supply_level(trace)
    edges = crossings(trace["time"], trace["clk"], vdd / 2, True, EDGE_BAND * vdd)
    dout = np.interp(edges, trace["time"], trace["dout"])
    return edges, (dout > vdd / 2).astype(int)


def segment_starts(trace, expected):
    """Instants where mark changes level, one per segment."""
    time, mark = trace["time"], trace["mark"]
    starts = np.sort(np.concatenate((
        crossings(time, mark, MARK_LEVEL, True, MARK_BAND),
        crossings(time, mark, MARK_LEVEL, False, MARK_BAND))))
    if len(starts) != expected:
        raise ReadoutError(f"mark changes {len(starts)} times, expected {expected} segments")
    return starts


def segment_bits(edges, bits, starts, index, count):
    """The first count bits at rising edges strictly after segment index starts."""
    end = starts[index + 1] if index + 1 < len(starts) else np.inf
    inside = np.nonzero((edges > starts[index]) & (edges < end))[0]
    if len(inside) < count:
        raise ReadoutError(f"segment {index} has {len(inside)} rising CLK edges, "
                           f"{count} needed")
    return inside[:count], bits[inside[:count]]


# ------------------------------------------------------------------------------
# sinc3
# ------------------------------------------------------------------------------

def sinc3_impulse(rate):
    box = np.ones(rate, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def sinc3_words(samples, rate):
    """Words from the fourth on, at instants m*R counted from the first sample.

    Samples before the first are zero, as in sinc3.sv after a clear.
    """
    samples = np.asarray(samples)
    full = np.convolve(samples, sinc3_impulse(rate))
    instants = rate * np.arange(FIRST_WORD, len(samples) // rate + 1)
    return instants, full[instants - 1]


_compiled = {}


def _reader(run_dir):
    run_dir = Path(run_dir).resolve()
    if run_dir not in _compiled or not _compiled[run_dir].exists():
        run_dir.mkdir(parents=True, exist_ok=True)
        image = run_dir / "sinc3_reader.vvp"
        _run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(READER)], "iverilog")
        _compiled[run_dir] = image
    return _compiled[run_dir]


def _run(command, name):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ReadoutError(f"{name} is not installed") from None
    if result.returncode != 0:
        raise ReadoutError(f"{name} failed ({result.returncode}): "
                           f"{(result.stdout + result.stderr).strip()}")


def rtl_words(bits, ratio, run_dir, tag="bits"):
    """Valid words of sinc3.sv for a 0/1 bitstream, as (instants, words).

    An instant is the index of the word's last sample, counted from 1.
    """
    if ratio not in (64, 256):
        raise ReadoutError(f"ratio {ratio} is neither 64 nor 256")
    run_dir = Path(run_dir).resolve()
    image = _reader(run_dir)
    bits_path = run_dir / f"{tag}.bits"
    words_path = run_dir / f"{tag}.words"
    bits_path.write_text("".join("1" if bit else "0" for bit in bits) + "\n")
    if words_path.exists():
        words_path.unlink()
    _run(["vvp", "-n", str(image), f"+bits={bits_path}", f"+words={words_path}",
          f"+ratio={1 if ratio == 256 else 0}"], "vvp")

    lines = words_path.read_text().split("\n") if words_path.exists() else []
    lines = [line.split() for line in lines if line.strip()]
    if not lines or lines[-1] != ["end", str(len(bits))]:
        raise ReadoutError(f"{words_path}: sinc3 reader did not finish {len(bits)} bits")
    edges = np.array([int(line[0]) for line in lines[:-1]], dtype=np.int64)
    words = np.array([int(line[1]) for line in lines[:-1]], dtype=np.int64)
    instants = edges - LATENCY
    keep = instants <= len(bits)
    return instants[keep], words[keep]


def reading(bits, run_dir, tag="reading"):
    """The first valid word at ratio 64 in units of full scale."""
    instants, words = rtl_words(bits, RATIO, run_dir, tag)
    if len(words) == 0 or instants[0] != FIRST_WORD * RATIO:
        raise ReadoutError(f"first valid word at instant "
                           f"{instants[0] if len(words) else 'none'}, "
                           f"expected {FIRST_WORD * RATIO}")
    return words[0] / RATIO**3


# ------------------------------------------------------------------------------
# Segments
# ------------------------------------------------------------------------------

def _quiet(line):
    pass


def window(time, value, start, end):
    """Samples of value inside [start, end], both ends interpolated."""
    inside = (time > start) & (time < end)
    return np.concatenate(([np.interp(start, time, value)], value[inside],
                           [np.interp(end, time, value)]))


def input_level(trace, start, end, index):
    """The segment's recorded input in units of full scale, held over its window."""
    uin = window(trace["time"], trace["uin"], start, end) / FULL_SCALE_V
    if np.ptp(uin) > LEVEL_BAND:
        raise ReadoutError(f"segment {index}: input moves by {100 * np.ptp(uin):.4f} %FS "
                           f"between {start * 1e6:.4f} and {end * 1e6:.4f} us, "
                           f"so no single level is read")
    level = float(0.5 * (uin.max() + uin.min()))
    if abs(level) > 1:
        raise ReadoutError(f"segment {index}: input {level:+.4f} FS is beyond full scale")
    return level


def read_segments(trace, count, run_dir, mode, report=_quiet):
    """Input level, reading and supply swing of each segment, in record order.

    A segment's window runs from its first to its 256th rising CLK edge and
    holds every input sample behind the bits that its reading weighs.
    """
    starts = segment_starts(trace, count)
    edges, bits = clock_edges(trace)
    segments = []
    for index in range(count):
        inside, segment = segment_bits(edges, bits, starts, index, READING_CLOCKS)
        first, last = edges[inside[0]], edges[inside[-1]]
        level = input_level(trace, first, last, index)
        value = reading(segment, run_dir, f"readout_{mode}_{index}")
        swing = None
        line = (f"segment {index} at {starts[index] * 1e6:.4f} us: "
                f"input {level:+.6f} FS, reads {value:+.6f} FS")
        if SUPPLY_COLUMN in trace:
            swing = float(np.ptp(window(trace["time"], trace[SUPPLY_COLUMN], first, last)))
            line += f", supply swings {1000 * swing:.1f} mV"
        report(line)
        segments.append(Segment(index, level, value, swing))
    return segments


def segment_readings(trace, count, run_dir, mode, report=_quiet):
    """Reading of each segment, in record order."""
    return [segment.value for segment in read_segments(trace, count, run_dir, mode, report)]


def _levels(segments):
    return ", ".join(f"{segment.level:+.4f}" for segment in segments) + " FS"


def _by_sign(segments, what):
    """The one segment above zero input and the one below it."""
    positive = [segment for segment in segments if segment.level > LEVEL_BAND]
    negative = [segment for segment in segments if segment.level < -LEVEL_BAND]
    if len(positive) != 1 or len(negative) != 1 or len(segments) != 2:
        raise ReadoutError(f"{what} need one positive and one negative input, "
                           f"the record holds {_levels(segments)}")
    return positive[0], negative[0]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def dc_figures(segments):
    """Zero-input reading, and each error after subtracting it."""
    zero = [segment for segment in segments if abs(segment.level) <= LEVEL_BAND]
    if len(zero) != 1:
        raise ReadoutError(f"dc needs exactly one segment at zero input, "
                           f"the record holds {_levels(segments)}")
    others = [segment for segment in segments if segment is not zero[0]]
    positive, negative = _by_sign(others, "dc segments off zero")
    offset = zero[0].value
    return {"zero_pct":      100 * offset,
            "error_pos_pct": 100 * abs(positive.value - offset - positive.level),
            "error_neg_pct": 100 * abs(negative.value - offset - negative.level)}


def fullscale_figures(segments):
    """Worse error of the two segments, no offset removed."""
    positive, negative = _by_sign(segments, "fullscale segments")
    return {"error_pct": 100 * max(abs(positive.value - positive.level),
                                   abs(negative.value - negative.level))}


def ripple_figures(segments):
    """Shift of each rippled reading from the ripple-free one at its input."""
    quiet = [segment for segment in segments if segment.swing < RIPPLE_MIN_V]
    rippled = [segment for segment in segments if segment.swing >= RIPPLE_MIN_V]
    if len(quiet) != 2:
        swings = ", ".join(f"{1000 * segment.swing:.1f}" for segment in segments)
        raise ReadoutError(f"ripple needs two ripple-free and two rippled segments "
                           f"(supply swing {1000 * RIPPLE_MIN_V:.0f} mV or more), "
                           f"the supply swings by {swings} mV")
    free = _by_sign(quiet, "ripple-free segments")
    hit = _by_sign(rippled, "rippled segments")

    results = {}
    for name, reference, segment in zip(("shift_pos_pct", "shift_neg_pct"), free, hit):
        if abs(segment.level - reference.level) > LEVEL_BAND:
            raise ReadoutError(f"rippled segment {segment.index} at {segment.level:+.4f} FS "
                               f"has no ripple-free reading at its input (segment "
                               f"{reference.index} is at {reference.level:+.4f} FS)")
        results[name] = 100 * abs(segment.value - reference.value)
    return results


FIGURES = {"dc": dc_figures, "fullscale": fullscale_figures, "ripple": ripple_figures}


def sine_error(trace, run_dir, shift=0, report=_quiet):
    """Largest word error against the ideal input, in units of full scale.

    The bit at rising edge n+1 is the decision d_n, which follows the input
    held at the ph1e fall of period n-1. That is the second ph1e fall before
    the bit's edge. A positive shift takes the reference that many clocks
    earlier.
    """
    starts = segment_starts(trace, 1)
    edges, bits = clock_edges(trace)
    index, dout_bits = segment_bits(edges, bits, starts, 0, SINE_CLOCKS)
    instants, dout_words = rtl_words(dout_bits, RATIO, run_dir, "readout_sine")

    vdd = supply_level(trace)
    falls = crossings(trace["time"], trace["ph1e"], vdd / 2, False, EDGE_BAND * vdd)
    before = np.searchsorted(falls, edges[index], side="left")
    if np.any(np.diff(before) != 1):
        raise ReadoutError("ph1e does not fall once in every clock period")
    chosen = before - 2 - shift
    if chosen[0] < 0 or chosen[-1] >= len(falls):
        raise ReadoutError("too few ph1e falls before the sine segment")
    reference = np.interp(falls[chosen], trace["time"], trace["uin"]) / FULL_SCALE_V

    ref_instants, ref_words = sinc3_words(reference, RATIO)
    if not np.array_equal(instants, ref_instants):
        raise ReadoutError(f"sinc3.sv words at instants {instants.tolist()}, "
                           f"expected {ref_instants.tolist()}")
    errors = np.abs(dout_words - ref_words) / RATIO**3
    for instant, error in zip(instants, errors):
        report(f"word at bit {instant} differs by {100 * error:.4f} %FS")
    return float(errors.max())


def figures(mode, tran_path, run_dir, report=_quiet):
    """Figures of one mode, in %FS, by name."""
    if mode not in SEGMENTS:
        raise ReadoutError(f"unknown mode {mode}")
    columns = COLUMNS + ((SUPPLY_COLUMN,) if mode == "ripple" else ())
    trace = load_tran(tran_path, columns)

    if mode == "sine":
        return {"max_error_pct": 100 * sine_error(trace, run_dir, report=report)}

    segments = read_segments(trace, SEGMENTS[mode], run_dir, mode, report)
    return FIGURES[mode](segments)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Decimated readings of a DOUT record.")
    parser.add_argument("mode", choices=sorted(SEGMENTS))
    parser.add_argument("--tran", help="record to read (default: tran.txt in the run folder)")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR, else the current folder)")
    args = parser.parse_args(argv)

    run_dir = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ".")
    tran_path = Path(args.tran) if args.tran else run_dir / "tran.txt"
    try:
        results = figures(args.mode, tran_path, run_dir, print)
    except ReadoutError as error:
        print(f"readout: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
