# ------------------------------------------------------------------------------
# test_waveforms.py  --  tests of the settling and start-up figures
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import ideal_loop  # noqa: E402
import waveforms   # noqa: E402

SCRIPT = ROOT / "scripts" / "waveforms.py"

SETTLE_NAMES  = ("time", "phase", "yp", "yn", "vcm")
STARTUP_NAMES = ("time", "clk", "vdd", "y1p", "y1n", "y2p", "y2n", "vcm")

VCM     = 0.903
EDGE    = 0.5e-9
WARM_UP = 16

PERIOD  = 50e-9
HIGH    = 24e-9
GRID    = 0.1e-9
KNEE    = 0.25e-9
FAST    = 0.5e-9

CLOCK   = 50e-9
RAMP    = 2e-6
SUPPLY  = 1.8


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------

def ramps(initial, centres, levels):
    """Break points of a waveform that ramps to each level at each centre."""
    times, values = [0.0], [initial]
    level = initial
    for centre, new in zip(centres, levels):
        times += [centre - EDGE / 2, centre + EDGE / 2]
        values += [level, new]
        level = new
    return np.array(times), np.array(values)


def exponential(step, tau):
    return lambda x: step * (1 - np.exp(-x / tau))


def triangle(step, amplitude, period=1e-9):
    """A fast step with a triangle ring of the given peak, zero at both ends."""
    def shape(x):
        u = np.mod(x / period - 0.25, 1.0)
        return step * (1 - np.exp(-x / FAST)) + amplitude * (4 * np.abs(u - 0.5) - 1)
    return shape


def drift(step, slope):
    """A fast step followed by a straight drift that ends at the step."""
    return lambda x: step * (1 - np.exp(-x / FAST)) + slope * (x - HIGH)


def alternating(count, shape_of, *arguments):
    return [shape_of(0.4 if k % 2 == 0 else -0.4, *arguments) for k in range(count)]


def settle_record(shapes, common=None, high=None, vdd=1.8, partial=False):
    """Columns holding one integrating phase for each shape.

    Phase k integrates from (k + 1) PERIOD for high[k], its output moves by
    shapes[k](t - start) from the last phase's end value, and its common mode
    settles to common[k] after a decaying bump. With partial, the record also
    starts and ends inside integrating phases that carry large excursions.
    """
    count = len(shapes)
    common = np.zeros(count) if common is None else np.asarray(common, dtype=float)
    high = np.full(count, HIGH) if high is None else np.asarray(high, dtype=float)
    starts = (np.arange(count) + 1) * PERIOD
    ends = starts + high
    stop = (count + 1) * PERIOD
    lead_end, tail_start = 0.3 * PERIOD, stop - 0.3 * PERIOD

    # Phase
    centres = np.ravel(np.column_stack((starts, ends)))
    levels = np.tile([vdd, 0.0], count)
    if partial:
        centres = np.concatenate(([lead_end], centres, [tail_start]))
        levels = np.concatenate(([0.0], levels, [vdd]))
    phase_t, phase_v = ramps(vdd if partial else 0.0, centres, levels)

    # Fine steps cover the phases and the triangle's knees near their ends,
    # with every other instant on a coarse grid.
    fine = (starts[:, None] + GRID * (np.arange(int(round((HIGH + 2e-9) / GRID))) - 9.63)).ravel()
    knees = (starts[:, None] + KNEE * np.arange(int(round(19e-9 / KNEE)),
                                                int(round(HIGH / KNEE)) + 1)).ravel()
    coarse = 10 * GRID * (np.arange(int(stop / (10 * GRID))) + 0.37)
    grid = np.concatenate((coarse, fine, phase_t, knees, [stop]))
    t = np.unique(grid[(grid >= 0) & (grid <= stop)])

    # Outputs
    y = np.zeros_like(t)
    cm = np.zeros_like(t)
    if partial:
        y = np.where(t < lead_end, -0.3 + 0.3 * t / lead_end, 0.0)
    level = 0.0
    for k in range(count):
        inside = t >= starts[k]
        x = np.clip(t[inside] - starts[k], 0.0, high[k])
        y[inside] = level + shapes[k](x)
        cm[inside] = common[k] + 0.1 * np.exp(-x / 1e-9)
        level += float(shapes[k](high[k]))
    if partial:
        late = t >= tail_start
        y[late] = level + 0.5 * (t[late] - tail_start) / 10e-9

    return {"time":  t,
            "phase": np.interp(t, phase_t, phase_v),
            "yp":    VCM + cm + y / 2,
            "yn":    VCM + cm - y / 2,
            "vcm":   np.full_like(t, VCM)}


def with_runt(columns, centre, level):
    """Columns with phase pulled to level at centre by a 1 ns triangle."""
    time = columns["time"]
    points = np.unique(np.concatenate((time, [centre - 0.5e-9, centre, centre + 0.5e-9])))
    runt = {name: np.interp(points, time, value) for name, value in columns.items()}
    runt["phase"][points == centre] = level
    return runt


def per_clock(value, clocks):
    return np.broadcast_to(np.asarray(value, dtype=float), (clocks,))


def startup_record(clocks, cm1=0.01, cm2=-0.01, diff1=0.2, diff2=-0.2,
                   supply=SUPPLY, ramp=RAMP, follows_supply=True, kick=0.0, phase=0.5,
                   opening=0.0):
    """Columns whose values at the sample of clock n are item n - 1 of each.

    Clock n rises at (n - phase) CLOCK, and every output changes only at the
    falling clock edges, far from the samples 1 ns before the rising ones.
    The clock's high level and VCM ramp with the supply, as from a physical
    bench, unless follows_supply is false; the supply opens at opening
    volts. A kick adds to the first common mode from 0.5 ns before each
    rising edge to 3 ns after it.
    """
    n = np.arange(1, clocks + 1)
    rises, falls = (n - phase) * CLOCK, (n - phase + 0.5) * CLOCK
    stop = clocks * CLOCK - 5e-9
    supply_at = lambda t: np.interp(t, [0.0, ramp], [opening, supply])
    share_at = (lambda t: supply_at(t) / supply) if follows_supply else np.ones_like

    clock_t, clock_v = ramps(0.0, np.ravel(np.column_stack((rises, falls))),
                             np.ravel(np.column_stack((supply * share_at(rises),
                                                       np.zeros(clocks)))))

    values = {name: per_clock(value, clocks)
              for name, value in (("cm1", cm1), ("cm2", cm2), ("diff1", diff1), ("diff2", diff2))}
    changes = falls[:-1]
    kick_t, kick_v = ramps(0.0, np.ravel(np.column_stack((rises - 0.5e-9, rises + 3e-9))),
                           np.tile([kick, 0.0], clocks))
    grid = np.concatenate((np.arange(0.0, stop, 2.5e-9), clock_t, kick_t, [ramp, stop],
                           changes - EDGE / 2, changes + EDGE / 2))
    t = np.unique(grid[grid <= stop])
    wave = {name: np.interp(t, *ramps(value[0], changes, value[1:]))
            for name, value in values.items()}
    wave["cm1"] += np.interp(t, kick_t, kick_v)
    vcm = VCM * share_at(t)

    return {"time": t,
            "clk":  np.interp(t, clock_t, clock_v),
            "vdd":  supply_at(t),
            "y1p":  vcm + wave["cm1"] + wave["diff1"] / 2,
            "y1n":  vcm + wave["cm1"] - wave["diff1"] / 2,
            "y2p":  vcm + wave["cm2"] + wave["diff2"] / 2,
            "y2n":  vcm + wave["cm2"] - wave["diff2"] / 2,
            "vcm":  vcm}


def bad_through(clock, bad, good, clocks):
    """Per-clock values, bad up to and including clock, good after."""
    return np.where(np.arange(1, clocks + 1) <= clock, bad, good)


def run_cli(mode, run_dir, *options):
    environment = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    command = [sys.executable, str(SCRIPT), mode] + [str(option) for option in options]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        parts = line.split(" = ")
        if len(parts) == 2:
            figures[parts[0]] = float(parts[1])
    return result, figures


class RunFolder(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="waveforms_")
        self.run_dir = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, columns, name, names):
        path = self.run_dir / name
        ideal_loop.write_tran(path, columns, names=names)
        return path

    def settle(self, shapes, skip=WARM_UP, both_signs=False, **options):
        path = self.write(settle_record(shapes, **options), "settle.txt", SETTLE_NAMES)
        return waveforms.figures("settle", path, skip, both_signs)

    def startup(self, clocks, **options):
        path = self.write(startup_record(clocks, **options), "startup.txt", STARTUP_NAMES)
        return waveforms.figures("startup", path)

    def assertClose(self, actual, expected, relative=1e-3, msg=None):
        self.assertLessEqual(abs(actual - expected), relative * abs(expected),
                             msg or f"{actual} is not within {relative:g} of {expected}")


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

class Settling(RunFolder):

    # A 4 ns exponential stands 0.4 e^-5 away from its final value 20 ns into
    # a 24 ns phase and 0.4 e^-6 away at the phase end.
    def test_exponential_settling(self):
        self.write(settle_record(alternating(WARM_UP + 6, exponential, 4e-9)),
                   "settle.txt", SETTLE_NAMES)
        result, figures = run_cli("settle", self.run_dir)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(list(figures), ["settle_error_mv", "tail_pp_mv", "cm_error_mv",
                                         "step_min_mv", "step_max_mv"])
        self.assertClose(figures["settle_error_mv"], 400 * (math.exp(-5) - math.exp(-6)))
        self.assertClose(figures["tail_pp_mv"], 400 * (math.exp(-5.5) - math.exp(-6)))
        self.assertLess(figures["cm_error_mv"], 1e-3)
        self.assertClose(figures["step_max_mv"], 400 * (1 - math.exp(-6)))
        self.assertClose(figures["step_min_mv"], -400 * (1 - math.exp(-6)))

    def test_phase_level_from_its_own_column(self):
        for vdd in (1.2, 1.98):
            with self.subTest(vdd=vdd):
                figures = self.settle(alternating(WARM_UP + 4, exponential, 4e-9), vdd=vdd)
                self.assertClose(figures["settle_error_mv"], 400 * (math.exp(-5) - math.exp(-6)))

    # The worst measured phase settles with 4 ns, the others with 3 ns, and
    # the last warm-up phase with 6 ns, which must not count.
    def test_worst_settling_in_both_orders(self):
        for worst in (WARM_UP, WARM_UP + 5):
            with self.subTest(worst=worst):
                taus = [3e-9] * (WARM_UP + 6)
                taus[worst], taus[WARM_UP - 1] = 4e-9, 6e-9
                shapes = [exponential(0.4 if k % 2 == 0 else -0.4, tau)
                          for k, tau in enumerate(taus)]
                figures = self.settle(shapes)
                self.assertClose(figures["settle_error_mv"], 400 * (math.exp(-5) - math.exp(-6)))

    def test_ringing_tail_in_both_orders(self):
        for worst in (WARM_UP, WARM_UP + 5):
            with self.subTest(worst=worst):
                peaks = [0.1e-3] * (WARM_UP + 6)
                peaks[worst], peaks[WARM_UP - 1] = 0.3e-3, 2e-3
                shapes = [triangle(0.4 if k % 2 == 0 else -0.4, peak)
                          for k, peak in enumerate(peaks)]
                figures = self.settle(shapes)
                self.assertClose(figures["tail_pp_mv"], 0.6)
                self.assertClose(figures["settle_error_mv"], 0.3)

    # A straight drift gives the lengths of both windows.
    def test_drift_sets_window_lengths(self):
        figures = self.settle(alternating(WARM_UP + 4, drift, 1e5))
        self.assertClose(figures["tail_pp_mv"], 0.2)
        self.assertClose(figures["settle_error_mv"], 0.4)

    # The common mode is checked against the vcm column, 3 mV off 0.9 V.
    def test_common_mode_in_both_orders(self):
        for common in ([0.012, -0.020, 0.005, 0.008], [0.005, 0.008, 0.012, -0.020],
                       [-0.020, 0.012, 0.005, 0.008]):
            with self.subTest(common=common):
                levels = [0.0] * (WARM_UP - 1) + [0.2] + common
                figures = self.settle(alternating(WARM_UP + 4, exponential, 1e-9), common=levels)
                self.assertAlmostEqual(figures["cm_error_mv"], 20.0, places=4)

    def test_signed_steps(self):
        for measured in ([0.45, -0.2, 0.1, -0.35, 0.2], [-0.35, 0.1, -0.2, 0.2, 0.45]):
            with self.subTest(measured=measured):
                steps = [0.1, -0.1] * 7 + [-0.1, 0.6] + measured
                figures = self.settle([exponential(step, FAST) for step in steps])
                self.assertAlmostEqual(figures["step_max_mv"], 450.0, places=4)
                self.assertAlmostEqual(figures["step_min_mv"], -350.0, places=4)

    def test_both_signs(self):
        warm = [0.1, -0.1] * 8
        cases = ((warm + [0.45, -0.35, 0.1, -0.1], True),
                 (warm + [0.45, -0.25, 0.1, -0.1], False),
                 (warm + [0.25, -0.4, 0.1, -0.1], False),
                 (warm[:-1] + [-0.5, 0.4, 0.1, 0.1, 0.1], False))
        for steps, accepted in cases:
            with self.subTest(steps=steps[WARM_UP - 1:]):
                figures = self.settle([exponential(step, FAST) for step in steps])
                self.assertIn("step_max_mv", figures)
                if accepted:
                    figures = self.settle([exponential(step, FAST) for step in steps],
                                          both_signs=True)
                    self.assertAlmostEqual(figures["step_max_mv"], 450.0, places=4)
                    self.assertAlmostEqual(figures["step_min_mv"], -350.0, places=4)
                else:
                    with self.assertRaises(waveforms.WaveformError) as caught:
                        self.settle([exponential(step, FAST) for step in steps],
                                    both_signs=True)
                    self.assertIn("both signs", str(caught.exception))

        # Command line, flag given and left out
        self.write(settle_record([exponential(step, FAST) for step in cases[1][0]]),
                   "settle.txt", SETTLE_NAMES)
        result, figures = run_cli("settle", self.run_dir, "--both-signs")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("both signs", result.stderr)
        self.assertEqual(figures, {})
        result, figures = run_cli("settle", self.run_dir)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["step_min_mv"], -250.0, places=4)

    def test_skip_option(self):
        taus = [3e-9] * 8
        taus[1], taus[2] = 6e-9, 4e-9
        self.write(settle_record([exponential(0.4, tau) for tau in taus]),
                   "phases.txt", SETTLE_NAMES)
        result, figures = run_cli("settle", self.run_dir, "--file", "phases.txt", "--skip", 2)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertClose(figures["settle_error_mv"], 400 * (math.exp(-5) - math.exp(-6)))
        result, figures = run_cli("settle", self.run_dir, "--file", "phases.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("8 complete integrating phases", result.stderr)

    # The record opens and closes inside a phase. Counting the opening one
    # would move the slow last warm-up phase into the measured ones.
    def test_incomplete_phases_left_out(self):
        taus = [3e-9] * (WARM_UP + 4)
        taus[WARM_UP - 1] = 6e-9
        shapes = [exponential(0.4 if k % 2 == 0 else -0.4, tau) for k, tau in enumerate(taus)]
        figures = self.settle(shapes, partial=True)
        self.assertClose(figures["settle_error_mv"], 400 * (math.exp(-20 / 3) - math.exp(-8)))

    def test_phase_count(self):
        figures = self.settle(alternating(WARM_UP + 4, exponential, 4e-9))
        self.assertIn("settle_error_mv", figures)
        with self.assertRaises(waveforms.WaveformError) as caught:
            self.settle(alternating(WARM_UP + 3, exponential, 4e-9))
        self.assertIn("19 complete integrating phases, 20 needed", str(caught.exception))

    # Pulses to 0.55 and 0.45 of VDD cross VDD/2 without clearing the edge band.
    def test_runt_pulses(self):
        columns = settle_record(alternating(WARM_UP + 5, exponential, 4e-9))
        start = (WARM_UP + 3) * PERIOD
        for centre, level, message in ((start - 10e-9, 0.55 * 1.8, "rises"),
                                       (start + 12e-9, 0.45 * 1.8, "falls")):
            with self.subTest(level=level):
                path = self.write(with_runt(columns, centre, level), "settle.txt", SETTLE_NAMES)
                with self.assertRaises(waveforms.WaveformError) as caught:
                    waveforms.figures("settle", path)
                self.assertIn(f"{message} through VDD/2", str(caught.exception))
                self.assertIn("runt", str(caught.exception))

    def test_short_phase(self):
        high = [HIGH] * (WARM_UP + 5)
        high[WARM_UP + 2] = 19e-9
        with self.assertRaises(waveforms.WaveformError) as caught:
            self.settle(alternating(WARM_UP + 5, exponential, 4e-9), high=high)
        self.assertIn("shorter than 20 ns", str(caught.exception))


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

# With a 2 us ramp to its final value, the supply passes 95 % at 1.9 us,
# between the samples of clocks 38 (1.874 us) and 39 (1.924 us).
SUPPLY_CLOCK = 39


class StartUp(RunFolder):

    def test_known_settling_clock(self):
        clocks = 80
        self.write(startup_record(clocks, cm1=bad_through(52, 0.2, 0.01, clocks)),
                   "startup.txt", STARTUP_NAMES)
        result, figures = run_cli("startup", self.run_dir)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("start_cycles = 53\n", result.stdout)
        self.assertEqual(list(figures), ["start_cycles", "final_cm1_mv", "final_cm2_mv"])

    def test_supply_threshold(self):
        for supply in (1.8, 1.62):
            with self.subTest(supply=supply):
                figures = self.startup(80, supply=supply)
                self.assertEqual(figures["start_cycles"], SUPPLY_CLOCK)

    def test_last_to_settle_in_both_orders(self):
        limits = {"cm1": (-0.06, 0.01), "cm2": (0.06, -0.01),
                  "diff1": (0.75, 0.2), "diff2": (-0.75, -0.2)}
        names = list(limits)
        clocks = 90
        for index, late in enumerate(names):
            early = names[(index + 1) % len(names)]
            for late_clock, early_clock in ((60, 45), (45, 60)):
                with self.subTest(late=late, early=early, late_clock=late_clock):
                    options = {late: bad_through(late_clock, *limits[late], clocks),
                               early: bad_through(early_clock, *limits[early], clocks)}
                    self.assertEqual(self.startup(clocks, **options)["start_cycles"], 61)

    # The outputs jump at each rising edge, so only a sample taken before the
    # edge sees them in band.
    def test_sample_before_edge(self):
        self.assertEqual(self.startup(80, kick=0.2)["start_cycles"], SUPPLY_CLOCK)

    def test_band_edges(self):
        clocks = 80
        figures = self.startup(clocks, cm1=0.049, cm2=-0.049, diff1=-0.69, diff2=0.69)
        self.assertEqual(figures["start_cycles"], SUPPLY_CLOCK)
        for name, bad in (("cm1", 0.051), ("cm2", -0.051), ("diff1", 0.71), ("diff2", -0.71)):
            with self.subTest(name=name):
                options = {name: bad_through(50, bad, 0.0, clocks)}
                self.assertEqual(self.startup(clocks, **options)["start_cycles"], 51)

    def test_later_excursion(self):
        clocks = 90
        diff2 = np.full(clocks, 0.1)
        diff2[63] = 0.75
        self.assertEqual(self.startup(clocks, diff2=diff2)["start_cycles"], 65)

    def test_final_common_mode(self):
        clocks = 80
        cm1, cm2 = np.full(clocks, 0.02), np.full(clocks, -0.02)
        cm1[-1], cm2[-1] = 0.007, -0.003
        figures = self.startup(clocks, cm1=cm1, cm2=cm2)
        self.assertAlmostEqual(figures["final_cm1_mv"], 7.0, places=4)
        self.assertAlmostEqual(figures["final_cm2_mv"], -3.0, places=4)

    # While the supply ramps, the clock stays under half its final level until
    # clock 21, and those pulses still count, so the clocks run from the
    # start of the ramp whatever the clock's phase.
    def test_clocks_counted_from_ramp(self):
        clocks = 80
        for phase in (0.5, 0.0, 0.9):
            with self.subTest(phase=phase):
                self.assertEqual(self.startup(clocks, phase=phase)["start_cycles"], SUPPLY_CLOCK)
                figures = self.startup(clocks, phase=phase,
                                       cm1=bad_through(52, 0.2, 0.01, clocks))
                self.assertEqual(figures["start_cycles"], 53)

    # The instants placed ahead of the first edge found fall where a clock at
    # its full level from the start has its own edges.
    def test_placed_clocks_match_full_level(self):
        instants = {}
        for follows in (True, False):
            path = self.write(startup_record(80, follows_supply=follows), "startup.txt",
                              STARTUP_NAMES)
            trace = waveforms.load_record(path, waveforms.STARTUP_COLUMNS)
            instants[follows] = waveforms.clock_samples(trace)
        self.assertEqual(len(instants[True]), 80)
        np.testing.assert_allclose(instants[False], (np.arange(1, 81) - 0.5) * CLOCK - 1e-9,
                                   atol=1e-12)
        np.testing.assert_allclose(instants[True], instants[False], atol=0.3e-9)

    def test_uneven_clock(self):
        columns = startup_record(80)
        late = (columns["time"] > 30 * CLOCK) & (columns["time"] < 31 * CLOCK)
        columns["clk"] = np.where(late, 0.0, columns["clk"])
        path = self.write(columns, "startup.txt", STARTUP_NAMES)
        with self.assertRaises(waveforms.WaveformError) as caught:
            waveforms.figures("startup", path)
        self.assertIn("clocks cannot be counted", str(caught.exception))

    def test_record_after_ramp_start(self):
        with self.assertRaises(waveforms.WaveformError) as caught:
            self.startup(80, opening=0.2)
        self.assertIn("does not start with the supply ramp", str(caught.exception))
        self.assertEqual(self.startup(80, opening=0.05)["start_cycles"], SUPPLY_CLOCK)

    # A clock and VCM at their final levels from the first instant stand far
    # above the ramping supply.
    def test_pins_above_supply(self):
        for name in ("clk", "vcm"):
            with self.subTest(name=name):
                columns = startup_record(80, follows_supply=False)
                physical = startup_record(80)
                other = "vcm" if name == "clk" else "clk"
                columns[other] = physical[other]
                if name == "clk":
                    for output in ("y1p", "y1n", "y2p", "y2n"):
                        columns[output] = physical[output]
                path = self.write(columns, "startup.txt", STARTUP_NAMES)
                with self.assertRaises(waveforms.WaveformError) as caught:
                    waveforms.figures("startup", path)
                self.assertIn(f"{name} stands", str(caught.exception))
                self.assertIn("above the supply", str(caught.exception))

    def test_never_settled(self):
        clocks = 80
        cm2 = np.full(clocks, 0.01)
        cm2[-1] = 0.06
        with self.assertRaises(waveforms.WaveformError) as caught:
            self.startup(clocks, cm2=cm2)
        self.assertIn("never settled", str(caught.exception))
        self.write(startup_record(clocks, cm2=cm2), "startup.txt", STARTUP_NAMES)
        result, figures = run_cli("startup", self.run_dir)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("never settled", result.stderr)
        self.assertEqual(figures, {})

    def test_too_short_after_settling(self):
        for clocks, accepted in ((68, False), (69, True)):
            with self.subTest(clocks=clocks):
                cm1 = bad_through(52, 0.2, 0.01, clocks)
                if accepted:
                    self.assertEqual(self.startup(clocks, cm1=cm1)["start_cycles"], 53)
                else:
                    with self.assertRaises(waveforms.WaveformError) as caught:
                        self.startup(clocks, cm1=cm1)
                    self.assertIn("15 samples follow clock 53", str(caught.exception))


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------

class BadRecords(RunFolder):

    def good(self, mode):
        if mode == "settle":
            columns = settle_record(alternating(WARM_UP + 4, exponential, 4e-9))
            return self.write(columns, "settle.txt", SETTLE_NAMES)
        return self.write(startup_record(80), "startup.txt", STARTUP_NAMES)

    def edit(self, path, number, change):
        lines = path.read_text().splitlines()
        fields = lines[number].split()
        change(fields)
        lines[number] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")

    def assert_rejected(self, mode, path, message):
        with self.assertRaises(waveforms.WaveformError) as caught:
            waveforms.figures(mode, path)
        self.assertIn(message, str(caught.exception))
        result, figures = run_cli(mode, self.run_dir, "--file", path)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stderr)
        self.assertEqual(figures, {})

    def test_missing_file(self):
        for mode in ("settle", "startup"):
            with self.subTest(mode=mode):
                self.assert_rejected(mode, self.run_dir / f"{mode}.txt", "no such file")

    def test_missing_column(self):
        path = self.write(settle_record(alternating(WARM_UP + 4, exponential, 4e-9)),
                          "settle.txt", ("time", "phase", "yp", "yn"))
        self.assert_rejected("settle", path, "missing column vcm")
        path = self.write(startup_record(80), "startup.txt", STARTUP_NAMES[:-2] + ("vcm",))
        self.assert_rejected("startup", path, "missing column y2n")

    def test_garbled_line(self):
        for mode in ("settle", "startup"):
            with self.subTest(mode=mode):
                path = self.good(mode)
                self.edit(path, 40, lambda fields: fields.__setitem__(
                    1, fields[1].replace("e", "x")))
                self.assert_rejected(mode, path, "cannot parse")

    def test_short_line(self):
        path = self.good("settle")
        self.edit(path, 41, lambda fields: fields.pop())
        self.assert_rejected("settle", path, "4 fields, expected 5")

    def test_nan(self):
        for mode in ("settle", "startup"):
            with self.subTest(mode=mode):
                path = self.good(mode)
                self.edit(path, 42, lambda fields: fields.__setitem__(2, "nan"))
                self.assert_rejected(mode, path, "NaN")

    def test_too_few_rows(self):
        path = self.good("startup")
        path.write_text("\n".join(path.read_text().splitlines()[:5]) + "\n")
        self.assert_rejected("startup", path, "4 rows")

    def test_no_header(self):
        path = self.good("settle")
        path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
        self.assert_rejected("settle", path, "wr_vecnames")

    def test_scale_repeated(self):
        columns = settle_record(alternating(WARM_UP + 4, exponential, 4e-9))
        data = np.column_stack([columns[name] for name in ("time", "phase", "time", "yp",
                                                           "time", "yn", "time", "vcm")])
        path = self.run_dir / "settle.txt"
        with open(path, "w") as handle:
            handle.write(" time v(phase) time v(yp) time v(yn) time v(vcm)\n")
            for row in data:
                handle.write(" " + "  ".join(f"{value: .8e}" for value in row) + "\n")
        self.assert_rejected("settle", path, "wr_singlescale")

    def test_time_backwards(self):
        path = self.good("startup")
        self.edit(path, 30, lambda fields: fields.__setitem__(0, "0.0"))
        self.assert_rejected("startup", path, "time goes backwards")


# ------------------------------------------------------------------------------
# Header spellings
# ------------------------------------------------------------------------------

class HeaderSpellings(RunFolder):

    # ngspice keeps each name as the wrdata line spells it.
    def test_settle(self):
        columns = settle_record(alternating(WARM_UP + 4, exponential, 4e-9))
        columns["other"] = np.zeros_like(columns["time"])
        for spelled in ((("time", "time"), ("v(phase)", "phase"), ("V(YP)", "yp"),
                         ("yn", "yn"), ("v(vcm)", "vcm")),
                        (("time", "time"), ("v(vcm)", "vcm"), ("v(other)", "other"),
                         ("v(yn)", "yn"), ("PHASE", "phase"), ("v(yp)", "yp"))):
            names = tuple(name for name, _ in spelled)
            with self.subTest(names=names):
                renamed = {name: columns[key] for name, key in spelled}
                path = self.write(renamed, "settle.txt", names)
                figures = waveforms.figures("settle", path)
                self.assertClose(figures["settle_error_mv"], 400 * (math.exp(-5) - math.exp(-6)))

    def test_startup(self):
        columns = startup_record(80, cm1=bad_through(52, 0.2, 0.01, 80))
        spelled = (("time", "time"), ("v(y2n)", "y2n"), ("V(Y2P)", "y2p"), ("v(y1n)", "y1n"),
                   ("y1p", "y1p"), ("v(vdd)", "vdd"), ("CLK", "clk"), ("v(vcm)", "vcm"))
        names = tuple(name for name, _ in spelled)
        path = self.write({name: columns[key] for name, key in spelled}, "startup.txt", names)
        self.assertEqual(waveforms.figures("startup", path)["start_cycles"], 53)


if __name__ == "__main__":
    unittest.main()
