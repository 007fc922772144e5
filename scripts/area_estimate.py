#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# area_estimate.py  --  Area estimate of the undrawn blocks
# ------------------------------------------------------------------------------
# An estimate, not a layout: each MIM capacitor takes its plate area grown by
# 1 um on every side, each transistor (W + 1)(L + 1.2) um^2 for its diffusion,
# contacts and spacing, each resistor bar 1.5 um by its length plus 2 um, and
# the sum is doubled for wiring and wells. The ring amplifier is left out,
# since it is drawn.

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CELLS  = ("integrator1", "integrator2", "comparator", "clockgen", "daclatch", "switch_tg",
          "ringamp")
BLOCKS = ("integrator1", "integrator2", "comparator", "clockgen", "daclatch")
DRAWN  = "ringamp"
WIRING = 2.0

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+([^\n]*?)$(.*?)^\.ends", re.S | re.M | re.I)


def subcircuits():
    found = {}
    for cell in CELLS:
        for match in SUBCKT.finditer((ROOT / "cells" / f"{cell}.spice").read_text()):
            defaults = dict(pair.split("=") for pair in match.group(2).split() if "=" in pair)
            found[match.group(1)] = (defaults, match.group(3))
    return found


def value(text, params):
    """A SPICE parameter value, a plain number or an expression of the
    subcircuit's own parameters."""
    names = {key: float(number) for key, number in params.items()}
    return float(eval(text.strip("{}'"), {"__builtins__": {}}, names))


def walk(name, found, params, total):
    defaults, body = found[name]
    params = {**defaults, **params}
    for line in body.splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        pairs = dict(field.split("=") for field in fields if "=" in field)
        model = [field for field in fields if "=" not in field][-1]
        if model == DRAWN:
            continue
        if model in found:
            walk(model, found, {key: str(value(text, params)) for key, text in pairs.items()},
                 total)
            continue
        get = {key: value(text, params) for key, text in pairs.items()}
        if "cap_mim" in model:
            total["capacitors"] += (get["w"] + 2) * (get["l"] + 2)
        elif "res_" in model:
            total["resistors"] += 1.5 * (get["l"] + 2)
        else:
            total["transistors"] += (get["w"] + 1) * (get["l"] + 1.2)


def main():
    found = subcircuits()
    print(f"# estimate: plates + 1 um, (W + 1)(L + 1.2) per device, times {WIRING:g} for wiring")
    grand = 0.0
    for block in BLOCKS:
        total = defaultdict(float)
        walk(block, found, {}, total)
        area = WIRING * sum(total.values())
        grand += area
        parts = ", ".join(f"{key} {WIRING * area_part:.0f}" for key, area_part in sorted(total.items()))
        print(f"{block}_um2 = {area:.0f}")
        print(f"# {block}: {parts}")
    print(f"estimated_um2 = {grand:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
