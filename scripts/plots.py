#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py  --  Datasheet plots from bench records
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spectrum                                                # noqa: E402
import waveforms                                               # noqa: E402

import matplotlib                                              # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt                                # noqa: E402

WIDTH, HEIGHT, DPI = 6.0, 3.6, 110


def _figure():
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    axes.grid(True, which="both", alpha=0.3)
    return figure, axes


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


# ==============================================================================
# First integrator settling
# ==============================================================================
# One positive and one negative 0.4 V step after the warm-up phases, as the
# error against the phase's end value.

def settle(records, path, limit_mv=0.4, from_ns=20.0):
    figure, axes = _figure()
    for label, record in records:
        trace = waveforms.load_record(record, ("time", "phase", "yp", "yn", "vcm"))
        phases = waveforms.integrating_phases(trace)
        time, y = trace["time"], trace["yp"] - trace["yn"]
        for index, style in ((waveforms.WARM_UP_PHASES, "-"), (waveforms.WARM_UP_PHASES + 1, "--")):
            start, end = phases[index]
            inside = (time >= start) & (time <= end)
            final = np.interp(end, time, y)
            error = np.abs(y[inside] - final) * 1e3
            rising = final > np.interp(start, time, y)
            axes.semilogy((time[inside] - start) * 1e9, np.maximum(error, 1e-3), style,
                          label=f"{label}, step {'up' if rising else 'down'}")
    axes.axhline(limit_mv, color="k", lw=0.8)
    axes.axvline(from_ns, color="k", lw=0.8, ls=":")
    axes.set_xlabel("time from the start of the integrating phase (ns)")
    axes.set_ylabel("|error| (mV)")
    axes.set_ylim(1e-2, 1e3)
    axes.legend(fontsize=7, ncol=2)
    _save(figure, path)


# ==============================================================================
# DC error against input level
# ==============================================================================

def transfer(tables, path, limit_pct=0.3):
    figure, axes = _figure()
    for label, table in tables:
        data = np.loadtxt(table, delimiter=",", skiprows=1, ndmin=2)
        order = np.argsort(data[:, 0])
        axes.plot(data[order, 0], 100 * data[order, 2], "o-", label=label)
    for sign in (1, -1):
        axes.axhline(sign * limit_pct, color="k", lw=0.8)
    axes.set_xlabel("input (FS)")
    axes.set_ylabel("error after zero removed (%FS)")
    axes.legend(fontsize=8)
    _save(figure, path)


# ==============================================================================
# Model spectrum
# ==============================================================================

def spectrum_plot(records, path):
    figure, axes = _figure()
    for label, record, osr in records:
        bits = spectrum.read_bits(record)
        power = spectrum.power_spectrum(2 * bits - 1)
        power /= power.max()
        frequency = np.arange(len(power)) / len(bits)
        # every eighth bin past the band edge, to keep the file small
        edge = len(bits) // (2 * osr)
        keep = np.r_[1:edge + 1, edge + 1:len(power):8]
        axes.semilogx(frequency[keep], 10 * np.log10(power[keep] + 1e-30), lw=0.5,
                      label=f"{label} (band edge {1 / (2 * osr):.4g} fs)")
    axes.set_xlabel("frequency (fs)")
    axes.set_ylabel("power relative to the tone (dB)")
    axes.set_ylim(-170, 5)
    axes.legend(fontsize=8)
    _save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots.")
    sub = parser.add_subparsers(dest="plot", required=True)
    one = sub.add_parser("settle")
    one.add_argument("--record", nargs=2, action="append", metavar=("LABEL", "FILE"), required=True)
    one.add_argument("--out", required=True)
    two = sub.add_parser("transfer")
    two.add_argument("--table", nargs=2, action="append", metavar=("LABEL", "FILE"), required=True)
    two.add_argument("--out", required=True)
    three = sub.add_parser("spectrum")
    three.add_argument("--bits", nargs=3, action="append", metavar=("LABEL", "FILE", "OSR"),
                       required=True)
    three.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    if args.plot == "settle":
        settle(args.record, args.out)
    elif args.plot == "transfer":
        transfer(args.table, args.out)
    else:
        spectrum_plot([(label, record, int(osr)) for label, record, osr in args.bits],
                      args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
