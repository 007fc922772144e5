#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# agreement.py  --  Loop model against transistors, decimated DC readings
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import characterise                                            # noqa: E402
import command_deck                                            # noqa: E402
import model                                                   # noqa: E402
import readout                                                 # noqa: E402

ROOT   = Path(__file__).resolve().parent.parent
DECK   = ROOT / "benches" / "fullscale.sp"
LEVELS = (0.25, -0.5)

# The whole modulator is the fullscale bench's deck at the agreement's levels:
# npre clocks at zero input, then one 256-clock segment per level.
PRECLOCKS = 8


class AgreementError(Exception):
    """Readings that cannot be compared."""


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def max_difference(transistors, model):
    """Largest model-minus-transistor reading difference in %FS, with its level.

    Both arguments map an input level in FS to a reading in FS.
    """
    if not transistors or not model:
        raise AgreementError("no readings to compare")
    if set(transistors) != set(model):
        raise AgreementError(f"levels differ: transistors {sorted(transistors)}, "
                             f"model {sorted(model)}")
    worst_level, worst = None, -1.0
    for level in sorted(transistors):
        for value in (transistors[level], model[level]):
            if value is None or not -1.0 <= value <= 1.0:
                raise AgreementError(f"reading {value} at {level:+} FS is not a reading")
        difference = 100 * abs(model[level] - transistors[level])
        if difference > worst:
            worst_level, worst = level, difference
    return worst, worst_level


def leading_match(first, second):
    """Number of leading bits on which two bitstreams agree."""
    count = 0
    for a, b in zip(first, second):
        if a != b:
            break
        count += 1
    return count


# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

def transistor_run(mode, run_dir):
    """Readings and segment bits of the whole modulator at the signoff corner."""
    header = command_deck.environment("SIGNOFF_HEADER")
    netlist = command_deck.environment("SIGNOFF_NETLIST")
    params = {"mode": mode, "upos": LEVELS[0], "uneg": LEVELS[1], "npre": PRECLOCKS}
    text = command_deck.build(DECK, header, netlist, params)
    command_deck.run(text, run_dir, "modulator")

    trace = readout.load_tran(Path(run_dir) / "tran.txt")
    segments = readout.read_segments(trace, len(LEVELS), run_dir, "agreement")
    starts = readout.segment_starts(trace, len(LEVELS))
    edges, bits = readout.clock_edges(trace)
    streams = []
    for index in range(len(LEVELS)):
        inside, stream = readout.segment_bits(edges, bits, starts, index,
                                              readout.READING_CLOCKS)
        streams.append(list(stream))
    readings = {}
    for level, segment in zip(LEVELS, segments):
        if abs(segment.level - level) > 1e-3:
            raise AgreementError(f"segment reads its input as {segment.level:+.5f} FS, "
                                 f"expected {level:+} FS")
        readings[level] = segment.value
    return readings, streams


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def model_run(params, mode, run_dir):
    """Readings and segment bits of the noiseless loop model, same sequence."""
    segments = [(0.0, PRECLOCKS + 1)] + [(level, readout.READING_CLOCKS) for level in LEVELS]
    bits = model.dc_bits(params, mode, segments, run_dir, noiseless=True)
    readings, streams = {}, []
    for index, level in enumerate(LEVELS):
        # DOUT at rising edge m holds the decision of clock m - 1, which is the
        # model's bit m - 2, so the segment's first edge, npre + 1, is bit npre - 1.
        start = PRECLOCKS - 1 + index * readout.READING_CLOCKS
        stream = bits[start:start + readout.READING_CLOCKS]
        if len(stream) != readout.READING_CLOCKS:
            raise AgreementError(f"model gave {len(bits)} bits, too few for segment {index}")
        readings[level] = readout.reading(stream, run_dir, f"model_{index}")
        streams.append(list(stream))
    return readings, streams


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Model against transistor DC readings.")
    parser.add_argument("--mode", type=float, default=os.environ.get("SIGNOFF_MODE"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if args.mode is None or args.out is None:
        print("agreement: give --mode and --out, or run from signoff", file=sys.stderr)
        return 1
    mode = int(round(args.mode))
    run_dir = Path(args.out)

    try:
        characterise.characterise(mode, run_dir / "blocks", loose=True)
        params = model.read_params(run_dir / "blocks" / characterise.PARAMS_FILE)
        modelled, model_bits = model_run(params, mode, run_dir / "model")
        transistors, transistor_bits = transistor_run(mode, run_dir / "modulator")
        worst, level = max_difference(transistors, modelled)
    except (AgreementError, command_deck.DeckError, readout.ReadoutError,
            characterise.CharacteriseError, model.ModelError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    for index, level_fs in enumerate(LEVELS):
        tag = "pos" if level_fs > 0 else "neg"
        print(f"# {level_fs:+} FS: first {leading_match(transistor_bits[index], model_bits[index])}"
              f" bits of the segment match")
        print(f"transistor_{tag}_pct = {100 * transistors[level_fs]:.6f}")
        print(f"model_{tag}_pct = {100 * modelled[level_fs]:.6f}")
    print(f"# worst at {level:+} FS")
    print(f"max_diff_pct = {worst:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
