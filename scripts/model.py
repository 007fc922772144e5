#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  --  runs of the real-number loop model
# ------------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ideal_loop  # noqa: E402
import readout     # noqa: E402
import spectrum    # noqa: E402

ROOT  = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "tahra_loop.sv"
BENCH = ROOT / "model" / "tahra_loop_tb.sv"

NAMES = (
    "int1_gain", "int1_dac_pos", "int1_dac_neg", "int1_leak", "int1_offset",
    "int1_deadzone", "int1_settle",
    "int2_gain", "int2_dac_pos", "int2_dac_neg", "int2_leak", "int2_offset",
    "int2_deadzone", "int2_settle",
    "cmp_offset", "cmp_hysteresis",
    "noise_cs1", "noise_cs2", "noise_amp1", "noise_amp2",
)

IDEAL = dict.fromkeys(NAMES, 0.0)
IDEAL.update({
    "int1_gain":    ideal_loop.K1,
    "int1_dac_pos": ideal_loop.K1,
    "int1_dac_neg": -ideal_loop.K1,
    "int2_gain":    ideal_loop.K2,
    "int2_dac_pos": ideal_loop.K2 * ideal_loop.A2,
    "int2_dac_neg": -ideal_loop.K2 * ideal_loop.A2,
})

# Noise line, its parameter, and the node it enters: the input, or y1
SOURCES = (
    ("ktc_cs1",    "noise_cs1",  "input"),
    ("amplifier1", "noise_amp1", "input"),
    ("ktc_cs2",    "noise_cs2",  "y1"),
    ("amplifier2", "noise_amp2", "y1"),
)

AMPLITUDE   = 0.5
MODE_NAMES  = {0: "fast", 1: "precise"}
SAMPLE_RATE = {0: 20e6, 1: 5e6}
JOBS        = 2

# Record lengths by mode, 8,192 band bins in each. At the estimated noise of
# tests/cases/model one seed's SNDR scattered by 0.08 dB rms in both modes,
# and eight pairs of seeds each moved by 0.23 dB or less. At 65,536 clocks the
# scatter was 0.37 dB (fast) and 0.24 dB (precise).
RECORD = {0: 1048576, 1: 4194304}

# Spectrum files stop at this many band widths, past the rise of the shaped
# noise, to keep them small.
SPECTRUM_EDGES = 4

# DC transfer, read as the transistor benches read it
LINEARITY_LEVELS = 41
LINEARITY_LOW    = -0.8
LINEARITY_HIGH   = 0.8
LINEARITY_CLOCKS = 65536

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NAME   = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class ModelError(Exception):
    """A parameter file or a model run that gives no result."""


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def check_params(params, origin="parameters"):
    """Every name exactly once, no other, each a finite number."""
    unknown = sorted(set(params) - set(NAMES))
    if unknown:
        raise ModelError(f"{origin}: unknown parameter {', '.join(unknown)}")
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ModelError(f"{origin}: missing parameter {', '.join(missing)}")
    for name in NAMES:
        value = params[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ModelError(f"{origin}: {name} = {value!r} is not a finite number")


def read_params(path):
    """Parameters of a file of "name = value" lines, with # comments."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        if not equals or not NAME.fullmatch(name) or not NUMBER.fullmatch(value):
            raise ModelError(f"{path}:{number}: expected name = number, got {text!r}")
        if name not in NAMES:
            raise ModelError(f"{path}:{number}: unknown parameter {name}")
        if name in params:
            raise ModelError(f"{path}:{number}: {name} is given twice")
        params[name] = float(value)
    check_params(params, str(path))
    return params


def write_params(path, params, comment=None):
    check_params(params)
    lines = [f"# {comment}"] if comment else []
    lines += [f"{name:<15s} = {float(params[name])!r}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def _params_dict(params):
    if isinstance(params, (str, Path)):
        return read_params(params)
    check_params(params)
    return dict(params)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def _run(command, name):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError(f"{name} is not installed") from None
    if result.returncode != 0:
        raise ModelError(f"{name} failed ({result.returncode}): "
                         f"{(result.stdout + result.stderr).strip()}")
    return result


_compiled = {}


def compile_model(run_dir):
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    image = run_dir / "tahra_loop.vvp"
    _run(["iverilog", "-g2012", "-o", str(image), str(MODEL), str(BENCH)], "iverilog")
    _compiled[run_dir] = image
    return image


def _image(run_dir):
    run_dir = Path(run_dir).resolve()
    if run_dir not in _compiled or not _compiled[run_dir].exists():
        return compile_model(run_dir)
    return _compiled[run_dir]


def _check_mode(mode):
    if mode not in MODE_NAMES:
        raise ModelError(f"mode {mode!r} is neither 0 (fast) nor 1 (precise)")


def run_model(params, run_dir, tag, stimulus, clocks, seed=1, noiseless=False, image=None):
    """Bits of one model run, bit n being v[n+1], as an array of 0 and 1.

    stimulus holds the bench's plusargs that choose the input.
    """
    params = _params_dict(params)
    run_dir = Path(run_dir).resolve()
    image = image or _image(run_dir)
    params_path = run_dir / f"{tag}.params"
    bits_path = run_dir / f"{tag}.bits"
    write_params(params_path, params)
    if bits_path.exists():
        bits_path.unlink()

    command = ["vvp", "-n", str(image), f"+params={params_path}", f"+bits={bits_path}",
               f"+seed={int(seed)}"] + list(stimulus) + (["+noiseless"] if noiseless else [])
    _run(command, "vvp")
    try:
        bits = spectrum.read_bits(bits_path)
    except spectrum.SpectrumError as error:
        raise ModelError(f"model run {tag}: {error}") from None
    if len(bits) != clocks:
        raise ModelError(f"model run {tag}: {len(bits)} bits, {clocks} expected")
    return bits


def sine_bits(params, mode, run_dir, seed=1, noiseless=False, clocks=None, image=None):
    """Bits for the -6 dBFS tone of the mode's SNDR record."""
    _check_mode(mode)
    clocks = clocks or RECORD[mode]
    tone = spectrum.tone_bin(mode, clocks)
    tag = f"sine_{MODE_NAMES[mode]}_" + ("noiseless" if noiseless else f"seed{seed}")
    stimulus = [f"+amplitude={AMPLITUDE!r}", f"+bin={tone}", f"+clocks={clocks}"]
    return run_model(params, run_dir, tag, stimulus, clocks, seed, noiseless, image)


def dc_bits(params, mode, segments, run_dir, noiseless=True, seed=1, tag="dc"):
    """Bits for DC segments [(level in FS, clocks), ...] in order, as a list of 0 and 1.

    mode names the run's files only, since the parameters carry the mode.
    Runs side by side in one folder need tags of their own.
    """
    _check_mode(mode)
    segments = [(float(level), int(length)) for level, length in segments]
    if not segments or any(length <= 0 for _, length in segments):
        raise ModelError("DC segments need at least one segment, each of one clock or more")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    tag = f"{tag}_{MODE_NAMES[mode]}_" + ("noiseless" if noiseless else f"seed{seed}")
    path = run_dir / f"{tag}.segments"
    path.write_text("".join(f"{level!r} {length}\n" for level, length in segments))
    clocks = sum(length for _, length in segments)
    bits = run_model(params, run_dir, tag, [f"+segments={path}"], clocks, seed, noiseless)
    return bits.tolist()


def sndr(params, mode, run_dir, seed=1, noiseless=False, clocks=None):
    """SNDR in dB of the -6 dBFS tone."""
    bits = sine_bits(params, mode, run_dir, seed, noiseless, clocks)
    return spectrum.mode_sndr(bits, mode)


# ------------------------------------------------------------------------------
# Noise lines
# ------------------------------------------------------------------------------
# Each line is the tone's power over the source's in-band power referred to
# the input, in dB. A source at the input is white. A source at y1 reaches the
# input through the first integrator, as (1 - z^-1)/int1_gain, about
# pi^2/(3 OSR^3)/int1_gain^2 of its variance in band. Both fractions are taken
# over the measurement's own noise bins.

def noise_lines(params, mode, clocks=None):
    """Estimated line of each source in dB below the tone, None for a silent one."""
    params = _params_dict(params)
    _check_mode(mode)
    clocks = clocks or RECORD[mode]
    osr, tone = spectrum.OSR[mode], spectrum.tone_bin(mode, clocks)
    gain = params["int1_gain"]
    if gain <= 0:
        raise ModelError(f"int1_gain = {gain} leaves no transfer to refer y1 to the input")
    fraction = {
        "input": spectrum.band_fraction(clocks, osr, tone),
        "y1":    spectrum.band_fraction(clocks, osr, tone,
                                        lambda f: np.abs(1 - np.exp(-2j * np.pi * f)) / gain),
    }
    tone_power = AMPLITUDE ** 2 / 2
    lines = {}
    for line, name, node in SOURCES:
        rms = abs(params[name])
        lines[line] = (10 * np.log10(tone_power / (rms ** 2 * fraction[node]))
                       if rms > 0 else None)
    return lines


def largest_error(levels, values):
    return float(np.max(np.abs(np.asarray(values) - np.asarray(levels))))


def silent(params):
    return all(params[name] == 0 for _, name, _ in SOURCES)


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def _parallel(calls, jobs=JOBS):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


def sndr_command(args):
    params = read_params(args.params)
    mode, seed, out = args.mode, args.seed, Path(args.out)
    clocks = args.clocks or RECORD[mode]
    image = compile_model(out)

    # Without noise the second seed and the noiseless run repeat the first.
    runs = [lambda: sine_bits(params, mode, out, seed, False, clocks, image)]
    noisy = not silent(params)
    if noisy:
        runs += [lambda: sine_bits(params, mode, out, seed, True, clocks, image)]
    if noisy and args.seeds == 2:
        runs += [lambda: sine_bits(params, mode, out, seed + 1, False, clocks, image)]
    figures = [spectrum.mode_sndr(bits, mode) for bits in _parallel(runs, args.jobs)]
    first = figures[0]
    quiet = figures[1] if noisy else first
    second = figures[2] if len(figures) > 2 else first
    seeds = f"seeds {seed} and {seed + 1}" if args.seeds == 2 else f"seed {seed}"

    print(f"# {MODE_NAMES[mode]} mode, {clocks} clocks, tone bin "
          f"{spectrum.tone_bin(mode, clocks)}, {seeds}")
    print(f"sndr_db = {first:.3f}")
    if args.seeds == 2:
        print(f"sndr_seed2_db = {second:.3f}")
        print(f"seed_spread_db = {abs(first - second):.3f}")
    print("# Noise lines below are estimates in dB below the tone: quantisation from a "
          "noiseless run, each source from its rms and its transfer to the input.")
    print(f"quantisation_db = {quiet:.3f}")
    for line, value in noise_lines(params, mode, clocks).items():
        if value is None:
            print(f"# {line}: no noise in the parameter file")
        else:
            print(f"{line}_db = {value:.3f}")


def linearity_command(args):
    params = read_params(args.params)
    mode, out = args.mode, Path(args.out)
    levels = np.linspace(args.low, args.high, args.levels)
    length = args.clocks
    if length < readout.READING_CLOCKS:
        raise ModelError(f"segments of {length} clocks are shorter than a reading "
                         f"({readout.READING_CLOCKS} clocks)")
    bits = np.array(dc_bits(params, mode, [(level, length) for level in levels], out,
                            noiseless=not args.noisy, seed=args.seed))

    print(f"# {MODE_NAMES[mode]} mode, {len(levels)} levels in order from "
          f"{levels[0]:+.3f} FS, {length} clocks each, "
          + ("noisy" if args.noisy else "noiseless"))
    print(f"# {'input':>9s} {'sinc3':>10s} {'error':>9s} {'mean':>10s} {'error':>9s}")
    print(f"# {'FS':>9s} {'FS':>10s} {'%FS':>9s} {'FS':>10s} {'%FS':>9s}")
    readings, means = [], []
    for index, level in enumerate(levels):
        segment = bits[index * length:(index + 1) * length]
        readings.append(readout.reading(segment[:readout.READING_CLOCKS], out,
                                        f"linearity_{index}"))
        means.append(2 * segment.mean() - 1)
        print(f"# {level:+9.4f} {readings[-1]:+10.6f} {100 * (readings[-1] - level):+9.4f} "
              f"{means[-1]:+10.6f} {100 * (means[-1] - level):+9.4f}")
    print(f"max_reading_error_pct = {100 * largest_error(levels, readings):.4f}")
    print(f"max_mean_error_pct = {100 * largest_error(levels, means):.4f}")


def spectra_command(args):
    params = read_params(args.params)
    out = Path(args.out)
    image = compile_model(out)
    modes = sorted(MODE_NAMES)
    lengths = {mode: args.clocks or RECORD[mode] for mode in modes}
    records = _parallel([lambda mode=mode: sine_bits(params, mode, out, args.seed, False,
                                                     lengths[mode], image)
                         for mode in modes], args.jobs)

    for mode, bits in zip(modes, records):
        clocks, name = lengths[mode], MODE_NAMES[mode]
        tone = spectrum.tone_bin(mode, clocks)
        power = spectrum.power_spectrum(bits)
        # Scaled so that the signal bins add up to the tone's level in dBFS
        signal = power[spectrum.signal_bins(tone)].sum()
        with np.errstate(divide="ignore"):
            level = 10 * np.log10(power / signal * AMPLITUDE ** 2)
        edge = spectrum.band_edge(clocks, spectrum.OSR[mode])
        path = out / f"spectrum_{name}.txt"
        bins = np.arange(min(len(power), SPECTRUM_EDGES * edge + 1))
        with open(path, "w") as handle:
            handle.write(f"# {name} mode, {clocks} clocks, tone bin {tone}, band edge "
                         f"bin {edge}\n")
            handle.write("# bin  frequency_hz  level_dbfs\n")
            for row in zip(bins, bins * SAMPLE_RATE[mode] / clocks, level):
                handle.write(f"{row[0]} {row[1]:.3f} {row[2]:.2f}\n")
        print(f"# {name} mode: {clocks} clocks, spectrum in {path}")
        print(f"sndr_{name}_db = {spectrum.mode_sndr(bits, mode):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs of the real-number loop model.")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, help_text, mode=True):
        sub = commands.add_parser(name, help=help_text)
        sub.add_argument("--params", required=True, help="parameter file")
        if mode:
            sub.add_argument("--mode", type=int, choices=sorted(MODE_NAMES), required=True)
        sub.add_argument("--out", required=True, help="run folder")
        sub.add_argument("--seed", type=int, default=1)
        sub.add_argument("--jobs", type=int, default=JOBS, choices=(1, 2))
        return sub

    sub = command("sndr", "SNDR of the -6 dBFS tone and the noise lines")
    sub.add_argument("--clocks", type=int, help="record length (default: the mode's)")
    sub.add_argument("--seeds", type=int, default=2, choices=(1, 2),
                     help="noisy runs, the second with the next seed")
    sub = command("linearity", "DC transfer through sinc3 and as long-run means")
    sub.add_argument("--levels", type=int, default=LINEARITY_LEVELS)
    sub.add_argument("--low", type=float, default=LINEARITY_LOW)
    sub.add_argument("--high", type=float, default=LINEARITY_HIGH)
    sub.add_argument("--clocks", type=int, default=LINEARITY_CLOCKS, help="clocks per level")
    sub.add_argument("--noisy", action="store_true", help="noise on (default: noiseless)")
    sub = command("spectra", "spectra of the tone in both modes", mode=False)
    sub.add_argument("--clocks", type=int, help="record length (default: each mode's)")
    args = parser.parse_args(argv)

    handlers = {"sndr": sndr_command, "linearity": linearity_command, "spectra": spectra_command}
    try:
        handlers[args.command](args)
    except (ModelError, spectrum.SpectrumError, readout.ReadoutError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
