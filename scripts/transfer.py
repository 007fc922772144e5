#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# transfer.py  --  DC error against input level, transistor readings
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import readout                                                 # noqa: E402

SEGMENTS = 11
TABLE    = "transfer.csv"


def errors(segments):
    """Error of each level after subtracting the zero-input reading, in FS.

    The record's first segment is the zero-input one; the result holds
    (level, reading, error) for the others, in record order.
    """
    if len(segments) < 2:
        raise readout.ReadoutError(f"{len(segments)} segments, a zero and a level needed")
    zero = segments[0]
    if abs(zero.level) > readout.LEVEL_BAND:
        raise readout.ReadoutError(f"first segment is at {zero.level:+.4f} FS, not zero")
    rows = []
    for segment in segments[1:]:
        if abs(segment.level) <= readout.LEVEL_BAND:
            raise readout.ReadoutError(f"segment {segment.index} repeats the zero input")
        rows.append((segment.level, segment.value, segment.value - zero.value - segment.level))
    return zero.value, rows


def name(level):
    sign = "p" if level > 0 else "m"
    return f"error_{sign}{round(100 * abs(level)):02d}_pct"


def main(argv=None):
    parser = argparse.ArgumentParser(description="DC errors of the transfer bench.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    run_dir = Path(args.dir)

    try:
        trace = readout.load_tran(run_dir / "tran.txt")
        segments = readout.read_segments(trace, SEGMENTS, run_dir, "transfer", print)
        zero, rows = errors(segments)
    except readout.ReadoutError as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1

    table = ["level_fs,reading_fs,error_fs"]
    print(f"zero_pct = {100 * zero:.6f}")
    for level, value, error in rows:
        table.append(f"{level:.6f},{value:.8f},{error:.8f}")
        print(f"{name(level)} = {100 * error:.6f}")
    print(f"max_error_pct = {100 * max(abs(row[2]) for row in rows):.6f}")
    (run_dir / TABLE).write_text("\n".join(table) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
