#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# command_deck.py  --  Bench decks run from a command bench
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT  = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
PARAM   = re.compile(r"^\s*\.param\s+(\w+)\s*=", re.IGNORECASE)
ERROR   = re.compile(r"^\s*(error|.*\berror:)", re.IGNORECASE)


class DeckError(Exception):
    """A deck that cannot be built or a simulation that failed."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DeckError(f"${name} is not set; run this from a signoff command bench")
    return value


def subcircuits(path):
    names = set()
    for line in Path(path).read_text().splitlines():
        match = SUBCKT.match(line)
        if match:
            names.add(match.group(1).lower())
    return names


def build(deck, header, netlist, params):
    """Text of a deck with signoff's header and cells in place of its own.

    The deck's includes of leaf cells that the netlist defines are dropped, its
    other includes become absolute, and params are set after the deck's own
    defaults, as signoff does for a plain deck.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise DeckError(f"{deck}: no such deck")
    supplied = subcircuits(netlist)
    if not supplied:
        raise DeckError(f"{netlist}: no subcircuits")

    lines = deck.read_text().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise DeckError(f"{deck}: does not end with .end")

    text = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:-1]:
        match = INCLUDE.match(line)
        if match:
            target = (deck.parent / match.group(1)).resolve()
            if not target.is_file():
                raise DeckError(f"{deck}: include {match.group(1)} not found")
            if subcircuits(target) & supplied:
                continue
            line = f".include {target}"
        text.append(line)
        if line.strip().lower() == ".control":
            text.append("set num_threads=1")

    for name, value in params.items():
        text.append(f".param {name}={value}")
    text.append(".end")
    return "\n".join(text) + "\n"


def run(deck_text, run_dir, name):
    """Run one deck in batch mode in run_dir; the log is returned."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / f"{name}.sp"
    log = run_dir / f"{name}.log"
    deck.write_text(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise DeckError("ngspice is not installed") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise DeckError(f"{deck}: ngspice exit {result.returncode}, see {log}")
    for line in output.splitlines():
        if ERROR.match(line):
            raise DeckError(f"{deck}: {line.strip()}")
    return output
