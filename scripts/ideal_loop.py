# ------------------------------------------------------------------------------
# ideal_loop.py  --  ideal modulator loop and synthetic transient records
# ------------------------------------------------------------------------------

import numpy as np

K1 = 0.25
K2 = 0.5
A2 = K1

PERIOD       = 50e-9
VDD          = 1.8
FULL_SCALE_V = 0.9
EDGE         = 0.5e-9
EARLY        = 1.0e-9
DOUT_DELAY   = 2.0e-9
UIN_POINTS   = 8


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def loop_decisions(u, y1=0.0, y2=0.0, v=1.0):
    """Decisions d_n = v[n] (+1 or -1) for the held inputs u_n."""
    decisions = np.empty(len(u))
    for n, sample in enumerate(u):
        decisions[n] = v
        y1 += K1 * (sample - v)
        y2 += K2 * (y1 - A2 * v)
        v = 1.0 if y2 >= 0 else -1.0
    return decisions


# ------------------------------------------------------------------------------
# Timing of period n
# ------------------------------------------------------------------------------
# Period n starts with the rising CLK edge at rise_time(n). The input is held
# at the ph1e fall, EARLY before CLK falls, and DOUT shows d_n from
# DOUT_DELAY after CLK falls until the same point of the next period. Every
# time is the mid-point of a linear ramp, so it is also the VDD/2 crossing.

def rise_time(n, period=PERIOD):
    return (np.asarray(n) + 0.5) * period


def hold_time(n, period=PERIOD):
    return rise_time(n, period) + period / 2 - EARLY


def mark_time(n, period=PERIOD):
    """A segment start in phase 2 of period n, after DOUT has settled."""
    return rise_time(n, period) + 0.75 * period


def _ramps(initial, centres, levels):
    """Break points of a waveform that ramps to each level at each centre."""
    times, values = [0.0], [initial]
    level = initial
    for centre, new in zip(centres, levels):
        times += [centre - EDGE / 2, centre + EDGE / 2]
        values += [level, new]
        level = new
    return np.array(times), np.array(values)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def record(clocks, u_of_t, marks, decisions=None, period=PERIOD, vdd=VDD, ripple_of_t=None):
    """Columns of a synthetic tran.txt, with the held inputs and decisions.

    u_of_t gives the input in units of full scale at any time (vectorised),
    and ripple_of_t, if given, what the vdd column adds to vdd in volts.
    Without decisions the ideal loop makes them from the held inputs.
    """
    n = np.arange(clocks)
    held = np.asarray(u_of_t(hold_time(n, period)), dtype=float)
    if decisions is None:
        decisions = loop_decisions(held)
    decisions = np.asarray(decisions, dtype=float)
    if len(decisions) != clocks:
        raise ValueError(f"{len(decisions)} decisions for {clocks} clocks")

    rises = rise_time(n, period)
    falls = rises + period / 2
    end = rise_time(clocks, period) + period / 4
    marks = np.sort(np.asarray(marks, dtype=float))

    clk_t, clk_v = _ramps(0.0, np.ravel(np.column_stack((rises, falls))),
                          np.tile([vdd, 0.0], clocks))
    ph1e_t, ph1e_v = _ramps(0.0, np.ravel(np.column_stack((rises + EDGE, hold_time(n, period)))),
                            np.tile([vdd, 0.0], clocks))
    dout_t, dout_v = _ramps(0.0, falls + DOUT_DELAY, np.where(decisions > 0, vdd, 0.0))
    mark_t, mark_v = _ramps(0.0, marks, np.arange(1, len(marks) + 1) % 2)

    grid = np.concatenate((clk_t, ph1e_t, dout_t, mark_t, hold_time(n, period),
                           np.arange(0.0, end, period / UIN_POINTS), [end]))
    grid = np.unique(grid[grid <= end])

    supply = np.full_like(grid, vdd)
    if ripple_of_t is not None:
        supply += np.asarray(ripple_of_t(grid), dtype=float)

    return {
        "time": grid,
        "clk":  np.interp(grid, clk_t, clk_v),
        "dout": np.interp(grid, dout_t, dout_v),
        "ph1e": np.interp(grid, ph1e_t, ph1e_v),
        "uin":  FULL_SCALE_V * np.asarray(u_of_t(grid), dtype=float),
        "mark": np.interp(grid, mark_t, mark_v),
        "vdd":  supply,
        "held": held,
        "decisions": decisions,
    }


def write_tran(path, columns, names=("time", "clk", "dout", "ph1e", "uin", "mark")):
    """Write columns in the layout of ngspice's wrdata with names."""
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16s}" for name in names) + "\n")
        for row in data:
            handle.write(" " + "".join(f"{value: .8e}  " for value in row).rstrip() + " \n")


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def steps(marks, levels, before=0.0):
    """Input that takes each level from its mark on."""
    marks = np.asarray(marks, dtype=float)
    levels = np.asarray([before] + list(levels), dtype=float)
    return lambda t: levels[np.searchsorted(marks, t, side="right")]


def square(start, end, amplitude, period):
    """Square wave of the given peak-to-peak between start and end, zero elsewhere."""
    def wave(t):
        t = np.asarray(t, dtype=float)
        phase = np.mod((t - start) / period, 1.0)
        inside = (t >= start) & (t < end)
        return np.where(inside, np.where(phase < 0.5, amplitude / 2, -amplitude / 2), 0.0)
    return wave


def sine(start, amplitude, frequency):
    """Sine that starts at zero phase at start, zero before."""
    return lambda t: np.where(np.asarray(t) >= start,
                              amplitude * np.sin(2 * np.pi * frequency * (np.asarray(t) - start)),
                              0.0)
