#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# timing.py  --  CPU time per clock and reading shift with tolerance
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import readout

TIME_LINE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")
CLOCKS    = 256 + 8.75 + 0.5
RECORDS   = ("tran_1e3.txt", "tran_1e4.txt")


class TimingError(Exception):
    """A timing run that cannot give its figures."""


def analysis_times(log_path, count=2):
    """The analysis times that ngspice's `rusage time` printed, in order."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise TimingError(f"no log at {log_path}")
    times = []
    for line in log_path.read_text(errors="replace").splitlines():
        if line.startswith("Total analysis time"):
            match = TIME_LINE.match(line.strip())
            if not match:
                raise TimingError(f"unparsed line in {log_path}: {line.strip()}")
            times.append(float(match.group(1)))
    if len(times) != count:
        raise TimingError(f"{log_path} holds {len(times)} analysis times, expected {count}")
    if min(times) <= 0:
        raise TimingError(f"{log_path} holds an analysis time of zero or less")
    return times


def figures(run_dir, clocks=CLOCKS):
    run_dir = Path(run_dir)
    times = analysis_times(run_dir / "run.log")
    values = []
    for name in RECORDS:
        trace = readout.load_tran(run_dir / name)
        values.append(readout.segment_readings(trace, 1, run_dir, name.split(".")[0])[0])
    return {"cpu_per_clock_1e3_s": times[0] / clocks,
            "cpu_per_clock_1e4_s": times[1] / clocks,
            "reading_1e3_pct":     100 * values[0],
            "reading_1e4_pct":     100 * values[1],
            "reading_shift_pct":   100 * abs(values[1] - values[0])}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulation speed and tolerance shift of one reading.")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR, else the current folder)")
    args = parser.parse_args(argv)
    run_dir = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ".")
    try:
        results = figures(run_dir)
    except (TimingError, readout.ReadoutError) as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
