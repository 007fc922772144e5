#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spectrum.py  --  SNDR of a bitstream record
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

BASE_CLOCKS     = 65536
BASE_BIN        = {0: 73, 1: 19}
OSR             = {0: 64, 1: 256}
SIGNAL_SIDE     = 3
FIRST_NOISE_BIN = 3

# Through the Hann window an on-bin tone leaves each neighbour bin exactly half
# the amplitude of its own bin, 6.02 dB below it, and nothing further out.
NEIGHBOUR_DB    = 20 * np.log10(0.5)
NEIGHBOUR_BAND  = 0.1
SYMMETRY_DB     = 0.02


class SpectrumError(Exception):
    """A record that gives no SNDR."""


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def read_bits(path):
    """Bits of a record file: 0 and 1 characters, and an optional last line "end N"."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line]
    if not lines:
        raise SpectrumError(f"{path}: file is empty")

    expected = None
    if lines[-1].startswith("end"):
        fields = lines.pop().split()
        if len(fields) != 2 or not fields[1].isdigit():
            raise SpectrumError(f"{path}: cannot parse the last line {' '.join(fields)!r}")
        expected = int(fields[1])

    text = "".join("".join(line.split()) for line in lines)
    if not text:
        raise SpectrumError(f"{path}: no bits")
    if text.strip("01"):
        bad = next(character for character in text if character not in "01")
        raise SpectrumError(f"{path}: character {bad!r} is not a bit")
    bits = np.frombuffer(text.encode(), dtype=np.uint8) - ord("0")
    if expected is not None and expected != len(bits):
        raise SpectrumError(f"{path}: {len(bits)} bits, the last line says {expected}")
    return bits.astype(int)


# ------------------------------------------------------------------------------
# Bins
# ------------------------------------------------------------------------------

def tone_bin(mode, clocks):
    """Bin of the mode's tone in a record of this length, at a fixed frequency."""
    if mode not in BASE_BIN:
        raise SpectrumError(f"unknown mode {mode}")
    if clocks <= 0 or clocks % BASE_CLOCKS:
        raise SpectrumError(f"record of {clocks} clocks is not a multiple of {BASE_CLOCKS}")
    return BASE_BIN[mode] * clocks // BASE_CLOCKS


def band_edge(clocks, osr):
    return clocks // (2 * osr)


def signal_bins(tone):
    return np.arange(tone - SIGNAL_SIDE, tone + SIGNAL_SIDE + 1)


def noise_bins(clocks, osr, tone):
    """Bins from FIRST_NOISE_BIN to the band edge, both included, less the signal bins."""
    edge = band_edge(clocks, osr)
    if not FIRST_NOISE_BIN + SIGNAL_SIDE < tone < edge - SIGNAL_SIDE:
        raise SpectrumError(f"tone bin {tone} is not inside the band of bins "
                            f"{FIRST_NOISE_BIN} to {edge} with its signal bins")
    bins = np.arange(FIRST_NOISE_BIN, edge + 1)
    return bins[np.abs(bins - tone) > SIGNAL_SIDE]


def band_fraction(clocks, osr, tone, gain=None):
    """Share of a white per-clock variance that lands in the noise bins.

    gain, if given, is the magnitude of a transfer at each frequency (in
    cycles per clock) that the noise passes before it reaches the record.
    """
    bins = noise_bins(clocks, osr, tone)
    weight = np.ones(len(bins)) if gain is None else np.abs(gain(bins / clocks)) ** 2
    return float(weight.sum() / (clocks / 2))


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------

def power_spectrum(record):
    """Power in each bin of the record, mean removed, through a periodic Hann window."""
    record = np.asarray(record, dtype=float)
    clocks = len(record)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(clocks) / clocks)
    return np.abs(np.fft.rfft((record - record.mean()) * window)) ** 2


def check_tone(power, tone, edge):
    """Refuses a tone that is not the largest in-band bin or does not sit on it."""
    band = power[FIRST_NOISE_BIN:edge + 1]
    if power[tone] <= 0 or np.argmax(band) + FIRST_NOISE_BIN != tone:
        raise SpectrumError(f"bin {tone} is not the largest bin in the band "
                            f"(bin {np.argmax(band) + FIRST_NOISE_BIN} is)")
    with np.errstate(divide="ignore"):
        below, above = 10 * np.log10(power[[tone - 1, tone + 1]] / power[tone])
    if (abs(below - NEIGHBOUR_DB) > NEIGHBOUR_BAND or abs(above - NEIGHBOUR_DB) > NEIGHBOUR_BAND
            or abs(above - below) > SYMMETRY_DB):
        raise SpectrumError(f"tone is off bin {tone}: its neighbours are {below:.2f} and "
                            f"{above:.2f} dB from it, {NEIGHBOUR_DB:.2f} dB expected")


def sndr(record, osr, tone):
    """SNDR in dB of a record holding a tone at bin tone."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) == 0:
        raise SpectrumError("record is empty")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("record holds NaN or infinite values")
    clocks = len(record)
    bins = noise_bins(clocks, osr, tone)
    power = power_spectrum(record)
    check_tone(power, tone, band_edge(clocks, osr))

    signal = power[signal_bins(tone)].sum()
    noise = power[bins].sum()
    if noise <= 0:
        raise SpectrumError("no noise in the band, so the SNDR is not finite")
    return float(10 * np.log10(signal / noise))


def mode_sndr(record, mode):
    """SNDR with the mode's band and tone bin."""
    if mode not in OSR:
        raise SpectrumError(f"unknown mode {mode}")
    return sndr(record, OSR[mode], tone_bin(mode, len(record)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of a bitstream record.")
    parser.add_argument("bits", help="record file, one 0 or 1 per clock")
    parser.add_argument("--mode", type=int, choices=sorted(OSR), required=True)
    args = parser.parse_args(argv)
    try:
        value = mode_sndr(read_bits(args.bits), args.mode)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
