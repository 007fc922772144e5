#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_figures.py  --  sinc3 figures from the OpenROAD flow's reports
# ------------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from pathlib import Path

LOG_FOLDER   = Path("logs") / "sky130hd" / "sinc3" / "base"
ROUTE_LOG    = "5_2_route.log"
FINISH_JSON  = "6_report.json"
CORNERS      = ("slow", "fast")
AREA_METRIC  = "finish__design__core__area"

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
DRC_LINE   = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANT_LINE   = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
STA_KEYS   = ("corner", "setup_slack_ns", "hold_slack_ns")
STA_START  = re.compile(r"^(corner|setup_slack_ns|hold_slack_ns)\b")
STA_LINE   = re.compile(r"^(corner|setup_slack_ns|hold_slack_ns) = (\S+)$")


class FigureError(Exception):
    """A report that is missing or cannot be read."""


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    return path.read_text().splitlines()


def _last_count(lines, pattern, marker, path, start=0):
    """Index and count of the last line that holds the marker, which must match."""
    found = None
    for index in range(start, len(lines)):
        line = lines[index]
        if marker not in line:
            continue
        match = pattern.match(line.strip())
        if not match:
            raise FigureError(f"{path}:{index + 1}: cannot read '{line.strip()}'")
        found = (index, int(match.group(1)))
    return found


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def route_violations(path):
    """Detailed router's final DRC count plus the antenna check after it.

    Antenna violations count because they break the rules of the GDS as much
    as a spacing error does, and the router log holds the flow's last check.
    """
    lines = _lines(path)
    if not any(line.strip() == ROUTE_DONE for line in lines):
        raise FigureError(f"{path}: detailed routing did not complete")

    drc = _last_count(lines, DRC_LINE, "Number of violations", path)
    if drc is None:
        raise FigureError(f"{path}: no DRC count from the detailed router")

    antenna = _last_count(lines, ANT_LINE, "ANT-0002", path, start=drc[0])
    if antenna is None:
        raise FigureError(f"{path}: no antenna check after detailed routing")
    return drc[1] + antenna[1]


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def corner_slack(path, corner):
    """Worst of setup and hold slack (ns) at one corner.

    The log is flow/sta.tcl's, which reads 6_final.odb with that corner's
    Liberty alone, the SDC's 5 % derate and the flow's SPEF. Its setup figure
    covers recovery and its hold figure removal.
    """
    values = {}
    for number, line in enumerate(_lines(path), 1):
        text = line.strip()
        if not STA_START.match(text):
            continue
        match = STA_LINE.match(text)
        if not match:
            raise FigureError(f"{path}:{number}: cannot read '{text}'")
        name, value = match.groups()
        if name in values:
            raise FigureError(f"{path}:{number}: {name} given twice")
        values[name] = value

    for name in STA_KEYS:
        if name not in values:
            raise FigureError(f"{path}: no {name} line")
    if values["corner"] != corner:
        raise FigureError(f"{path}: corner {values['corner']}, expected {corner}")

    slacks = []
    for name in STA_KEYS[1:]:
        if not NUMBER.fullmatch(values[name]):
            raise FigureError(f"{path}: {name} is '{values[name]}', not a number")
        slacks.append(float(values[name]))
    return min(slacks)


# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------

def core_area(path):
    """Core area (um2) of the finished block.

    This is the box of placement rows inside the die, as the flow's final
    metrics give it, and not the sum of the cells' own areas.
    """
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FigureError(f"{path}: not JSON ({error})") from None
    value = metrics.get(AREA_METRIC) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FigureError(f"{path}: no number under {AREA_METRIC}")
    if not math.isfinite(value) or value <= 0:
        raise FigureError(f"{path}: {AREA_METRIC} is {value}")
    return float(value)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(work):
    """The bench's four figures from a flow's work folder (build/flow)."""
    logs = Path(work) / LOG_FOLDER
    result = {"route_violations": route_violations(logs / ROUTE_LOG)}
    for corner in CORNERS:
        result[f"slack_{corner}_ns"] = corner_slack(logs / f"sta_{corner}.log", corner)
    result["area_um2"] = core_area(logs / FINISH_JSON)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the sinc3 flow")
    parser.add_argument("work", help="the flow's WORK_HOME (build/flow)")
    args = parser.parse_args(argv)

    try:
        values = figures(args.work)
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {values['route_violations']}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {values[f'slack_{corner}_ns']:.3f}")
    print(f"area_um2 = {values['area_um2']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
