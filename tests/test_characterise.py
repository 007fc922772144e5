# ------------------------------------------------------------------------------
# test_characterise.py  --  tests of the loop model characterisation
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

import characterise  # noqa: E402
import model  # noqa: E402
from characterise import CharacteriseError  # noqa: E402

SCRIPT = ROOT / "scripts" / "characterise.py"
CASES  = ROOT / "tests" / "cases" / "characterise"

FS     = 0.9
PERIOD = 50e-9
VDD    = 1.8
KT     = 1.380649e-23 * 300.15

# Interface parameters with every term at work: a non-zero leak on both
# integrators, a negative second dead zone and settle terms of both signs.
# The first integrator keeps the fit's conventions: a symmetric DAC and no
# dead zone of its own.
KNOWN = {
    "int1_gain": 0.2461, "int1_dac_pos": 0.2487, "int1_dac_neg": -0.2487,
    "int1_leak": 0.0031, "int1_offset": -0.0012, "int1_deadzone": 0.0,
    "int1_settle": 0.021,
    "int2_gain": 0.4873, "int2_dac_pos": 0.1262, "int2_dac_neg": -0.1262,
    "int2_leak": -0.0024, "int2_offset": 0.0007, "int2_deadzone": -0.0018,
    "int2_settle": -0.035,
}
FITTED = [name for name in KNOWN]


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------

def open_loop(inputs, decisions, p):
    """y1 and y2 at clocks 0..N by the interface's equations, noise off."""
    def sign(x):
        return 1.0 if x > 0 else -1.0

    y1, y2 = [0.0], [0.0]
    for u, v in zip(inputs, decisions):
        d1 = p["int1_dac_pos"] if v > 0 else p["int1_dac_neg"]
        s1 = p["int1_gain"] * u - d1 + p["int1_offset"]
        y1.append((1 - p["int1_leak"]) * y1[-1] + s1 - p["int1_deadzone"] * sign(s1)
                  - p["int1_settle"] * s1 * abs(s1))
        d2 = p["int2_dac_pos"] if v > 0 else p["int2_dac_neg"]
        s2 = p["int2_gain"] * y1[-1] - d2 + p["int2_offset"]
        y2.append((1 - p["int2_leak"]) * y2[-1] + s2 - p["int2_deadzone"] * sign(s2)
                  - p["int2_settle"] * s2 * abs(s2))
    return np.array(y1), np.array(y2)


def ramp(first_up, step=10e-6, reach=100e-6):
    """Inputs of a ramp up and down (or down and up) by step, with two holds."""
    count = int(round(reach / step))
    rising = [k * step for k in range(-count, count + 1)]
    falling = rising[::-1]
    path = rising + falling[1:] if first_up else falling + rising[1:]
    return [path[0]] * 2 + path + [path[-1]]


def comparator(inputs, trip_up, trip_down, previous):
    decisions = []
    for x in inputs:
        previous = (1 if x > trip_up else -1) if previous < 0 else (-1 if x < trip_down else 1)
        decisions.append(previous)
    return decisions


def trip_record(path, inputs, decisions, period=PERIOD):
    """A wrdata record of phc, vin and vout, one decision per clock.

    phc rises mid-clock, vin holds each input for its whole clock and vout
    turns to the new decision 0.1 clock after phc rises.
    """
    rows = []
    last = decisions[0]
    for k, (x, d) in enumerate(zip(inputs, decisions)):
        start, rise = k * period, (k + 0.5) * period
        rows += [(start + 0.05 * period, 0.0, x, last * VDD),
                 (rise - 0.01 * period, 0.0, x, last * VDD),
                 (rise + 0.01 * period, VDD, x, last * VDD),
                 (rise + 0.10 * period, VDD, x, last * VDD),
                 (rise + 0.12 * period, VDD, x, d * VDD),
                 (start + 0.95 * period, VDD, x, d * VDD)]
        last = d
    lines = ["time v(phc) vin vout"] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def steps_record(held1, held2, period=PERIOD, kick=0.02):
    """Columns of a steps record of len(held1) clocks and most of one more.

    ph1e is high over the first half of each clock and ph2e over the second.
    y1 takes held1[k] as clock k's phase 2 ends and y2 takes held2[k] as its
    phase 1 ends, each with a short kick first.
    """
    clocks = len(held1)
    time = np.arange(0, (clocks + 0.9) * period, period / 200)
    phase = (time % period) / period
    index = (time // period).astype(int)
    ph1e = np.where(phase < 0.48, VDD, 0.0)
    ph2e = np.where((phase > 0.52) & (phase < 0.98), VDD, 0.0)

    def held(values, end):
        before = np.concatenate(([0.0], values))[np.minimum(index, len(values))]
        after = np.asarray(values)[np.minimum(index, len(values) - 1)]
        kicked = (phase >= end) & (phase < end + 0.01)
        return np.where(phase >= end, after, before) + kick * kicked

    y1, y2 = held(held1, 0.98), held(held2, 0.48)
    return {"time": time, "ph1e": ph1e, "ph2e": ph2e,
            "y1p": FS / 2 + FS * y1 / 2, "y1n": FS / 2 - FS * y1 / 2,
            "y2p": FS / 2 + FS * y2 / 2, "y2n": FS / 2 - FS * y2 / 2}


def lorentzian(frequency, level, corner):
    return level / (1 + (frequency / corner) ** 2)


# ------------------------------------------------------------------------------
# Integrator fit
# ------------------------------------------------------------------------------

class FitTest(unittest.TestCase):

    def setUp(self):
        self.inputs, self.decisions = characterise.sequence()

    def test_known_parameters(self):
        y1, y2 = open_loop(self.inputs, self.decisions, KNOWN)
        fitted = characterise.fit_integrators(y1, y2, self.inputs, self.decisions)
        for name in FITTED:
            with self.subTest(name=name):
                self.assertAlmostEqual(fitted[name], KNOWN[name], delta=1e-9)
        self.assertLess(fitted["int1_fit_rms"], 1e-12)
        self.assertLess(fitted["int2_fit_rms"], 1e-12)

    def test_ideal_loop(self):
        ideal = {name: 0.0 for name in KNOWN}
        ideal.update(int1_gain=0.25, int1_dac_pos=0.25, int1_dac_neg=-0.25,
                     int2_gain=0.5, int2_dac_pos=0.125, int2_dac_neg=-0.125)
        y1, y2 = open_loop(self.inputs, self.decisions, ideal)
        fitted = characterise.fit_integrators(y1, y2, self.inputs, self.decisions)
        for name in FITTED:
            with self.subTest(name=name):
                self.assertAlmostEqual(fitted[name], ideal[name], delta=1e-12)

    def test_first_dead_zone_joins_the_dac(self):
        # Every first step has the sign of -v, so a dead zone and an uneven
        # DAC come back as the two constant steps they make, to within the
        # settle term's share of the dead zone.
        given = dict(KNOWN, int1_deadzone=0.004, int1_dac_pos=0.2490, int1_dac_neg=-0.2450)
        y1, y2 = open_loop(self.inputs, self.decisions, given)
        fitted = characterise.fit_integrators(y1, y2, self.inputs, self.decisions)
        for v in (1, -1):
            dac = "int1_dac_pos" if v > 0 else "int1_dac_neg"
            expected = given["int1_offset"] - given[dac] + v * given["int1_deadzone"]
            self.assertAlmostEqual(fitted["int1_offset"] - fitted[dac], expected, delta=1e-4)
        self.assertEqual(fitted["int1_deadzone"], 0.0)
        self.assertAlmostEqual(fitted["int2_deadzone"], given["int2_deadzone"], delta=1e-9)

    def test_constant_input_is_ill_conditioned(self):
        inputs = np.full(len(self.inputs), 0.25)
        y1, y2 = open_loop(inputs, self.decisions, KNOWN)
        with self.assertRaisesRegex(CharacteriseError, "ill-conditioned"):
            characterise.fit_integrators(y1, y2, inputs, self.decisions)

    def test_second_dead_zone_folds_without_steps_against_the_dac(self):
        # y1 within 0.2 FS keeps every second step on the sign of -v, so a
        # dead zone comes back inside the DAC terms, as for the first one
        drive = 0.2 * self.inputs / 0.75
        state = [0.0]
        for x, v in zip(drive, self.decisions):
            s = 0.5 * x - 0.125 * v
            state.append(state[-1] + s - 0.002 * np.sign(s))
        fitted = characterise.fit_steps(state, drive, self.decisions, 0.5, 0.125, True)
        self.assertTrue(fitted["deadzone_folded"])
        self.assertEqual(fitted["deadzone"], 0.0)
        self.assertAlmostEqual(fitted["dac_pos"], 0.125 - 0.002, delta=1e-9)
        self.assertAlmostEqual(fitted["gain"], 0.5, delta=1e-9)

    def test_separable_dead_zone_is_not_folded(self):
        y1, y2 = open_loop(self.inputs, self.decisions, KNOWN)
        fitted = characterise.fit_steps(y2, y1[1:], self.decisions, 0.5, 0.125, True)
        self.assertFalse(fitted["deadzone_folded"])

    def test_lengths_must_line_up(self):
        y1, y2 = open_loop(self.inputs, self.decisions, KNOWN)
        with self.assertRaises(CharacteriseError):
            characterise.fit_integrators(y1[:-1], y2, self.inputs, self.decisions)


class SampleTest(unittest.TestCase):

    def test_held_values(self):
        held1 = np.array([0.31, -0.12, 0.05])
        held2 = np.array([0.02, 0.27, -0.38, 0.16])
        y1, y2 = characterise.integrator_samples(steps_record(held1, held2), 3, PERIOD)
        np.testing.assert_allclose(y1[1:], held1, atol=1e-12)
        np.testing.assert_allclose(y2, held2, atol=1e-12)

    def test_missing_edge_fails(self):
        trace = steps_record(np.zeros(3), np.zeros(4))
        with self.assertRaisesRegex(CharacteriseError, "falls 3 times, 4 expected"):
            characterise.integrator_samples(trace, 4, PERIOD)


class SequenceTest(unittest.TestCase):

    def test_fixed_and_in_range(self):
        inputs, decisions = characterise.sequence()
        again, repeated = characterise.sequence()
        np.testing.assert_array_equal(inputs, again)
        np.testing.assert_array_equal(decisions, repeated)
        self.assertEqual(len(inputs), characterise.CLOCKS)
        self.assertLessEqual(np.max(np.abs(inputs)), 0.75)
        self.assertTrue(set(decisions) == {1, -1})

        ideal = {name: 0.0 for name in KNOWN}
        ideal.update(int1_gain=0.25, int1_dac_pos=0.25, int1_dac_neg=-0.25,
                     int2_gain=0.5, int2_dac_pos=0.125, int2_dac_neg=-0.125)
        y1, y2 = open_loop(inputs, decisions, ideal)
        self.assertLessEqual(np.max(np.abs(y1)), 0.5)
        self.assertLessEqual(np.max(np.abs(y2)), 0.5)
        step2 = 0.5 * y1[1:] - 0.125 * decisions
        for v in (1, -1):
            self.assertGreaterEqual(np.sum((decisions == v) & (np.sign(step2) == v)), 3)

    def test_sources_follow_the_timing(self):
        text = characterise.sequence_sources([0.5, -0.25], [1, -1])
        self.assertIn("Vinp   inp_s 0 PWL(0 {vcm+0.2250}", text)
        self.assertIn("{0.75*tclk} {vcm+0.2250} {0.75*tclk+1n} {vcm-0.1125}", text)
        self.assertIn("Vv     v_s 0 PWL(0 {0}", text)
        self.assertIn("{0.5*tclk} {0} {0.5*tclk+0.1n} {vdd}", text)
        self.assertIn("{1.5*tclk} {vdd} {1.5*tclk+0.1n} {0})", text)


# ------------------------------------------------------------------------------
# Comparator trip points
# ------------------------------------------------------------------------------

class TripTest(unittest.TestCase):

    TRIP_UP   = 35e-6
    TRIP_DOWN = -15e-6

    def read(self, first_up):
        inputs = ramp(first_up)
        decisions = comparator(inputs, self.TRIP_UP, self.TRIP_DOWN, -1 if first_up else 1)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "trip.txt"
            trip_record(path, inputs, decisions)
            trace = characterise.load(path, ("time", "phc", "vin", "vout"))
        measured, decided = characterise.comparator_decisions(trace, PERIOD)
        np.testing.assert_allclose(measured, inputs, atol=1e-12)
        return characterise.comparator_params(*characterise.trip_points(measured, decided))

    def check(self, params):
        # trips at +35 and -15 uV: offset -10 uV, hysteresis 50 uV
        self.assertAlmostEqual(params["cmp_offset"], -10e-6 / FS, delta=1e-10)
        self.assertAlmostEqual(params["cmp_hysteresis"], 50e-6 / FS, delta=1e-10)

    def test_up_then_down(self):
        self.check(self.read(True))

    def test_down_then_up(self):
        self.check(self.read(False))

    def test_chatter_fails(self):
        inputs = ramp(True)
        decisions = comparator(inputs, self.TRIP_UP, self.TRIP_DOWN, -1)
        turn = decisions.index(1)
        decisions[turn + 2] = -1
        decisions[turn + 3] = 1
        with self.assertRaises(CharacteriseError):
            characterise.trip_points(inputs, decisions)

    def test_trip_outside_the_ramp_fails(self):
        inputs = ramp(True)
        decisions = comparator(inputs, 1e-3, -1e-3, -1)
        with self.assertRaisesRegex(CharacteriseError, "one of each"):
            characterise.trip_points(inputs, decisions)

    def test_turn_against_the_ramp_fails(self):
        inputs = ramp(True)
        decisions = [-d for d in comparator(inputs, self.TRIP_UP, self.TRIP_DOWN, -1)]
        with self.assertRaisesRegex(CharacteriseError, "against the ramp"):
            characterise.trip_points(inputs, decisions)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

class NoiseTest(unittest.TestCase):

    def test_rc_gives_kt_over_c(self):
        frequency = np.logspace(3, 12, 181)
        resistance, capacitance = 2e3, 0.5e-12
        corner = 1 / (2 * math.pi * resistance * capacitance)
        power = lorentzian(frequency, 4 * KT * resistance, corner)
        self.assertAlmostEqual(characterise.integrate(frequency, power) / (KT / capacitance),
                               1.0, delta=1e-3)

    def test_no_roll_off_fails(self):
        frequency = np.logspace(3, 9, 121)
        with self.assertRaisesRegex(CharacteriseError, "rolled off"):
            characterise.integrate(frequency, np.full(len(frequency), 1e-16))

    def test_white_amplifier_noise_doubles(self):
        # A white density w to a pole at fc holds w pi fc / 2, and the
        # auto-zero sample doubles it. The 1/f line through 1 kHz moves it
        # by under 1e-4.
        frequency = np.logspace(1, 10, 181)
        level, corner = 1e-16, 100e6
        variance = characterise.amplifier_variance(frequency, lorentzian(frequency, level, corner),
                                                   PERIOD)
        self.assertAlmostEqual(variance / (math.pi * level * corner), 1.0, delta=1e-3)

    def test_ktc_sum(self):
        self.assertAlmostEqual(characterise.ktc_variance(1.0, 2.0, 4.0), 8.0)


# ------------------------------------------------------------------------------
# Records, logs and the parameter file
# ------------------------------------------------------------------------------

class InputTest(unittest.TestCase):

    COLUMNS = ("time", "ph1e", "ph2e", "y1p", "y1n", "y2p", "y2n")

    def test_missing_record_fails(self):
        with self.assertRaisesRegex(CharacteriseError, "no such file"):
            characterise.load(CASES / "absent.txt", self.COLUMNS)

    def test_garbled_record_fails(self):
        with self.assertRaisesRegex(CharacteriseError, "cannot parse"):
            characterise.load(CASES / "steps_garbled.txt", self.COLUMNS)

    def test_missing_column_fails(self):
        with self.assertRaisesRegex(CharacteriseError, "missing column"):
            characterise.load(CASES / "steps_garbled.txt", self.COLUMNS + ("phc",))

    def test_error_log_fails(self):
        with self.assertRaisesRegex(CharacteriseError, "not .yet. supported"):
            characterise.check_log(CASES / "ngspice_klu_noise.log")

    def test_clean_log_passes(self):
        characterise.check_log(CASES / "ngspice_clean.log")

    def test_missing_log_fails(self):
        with self.assertRaises(CharacteriseError):
            characterise.check_log(CASES / "absent.log")

    def test_time_step_too_small_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "run.log"
            log.write_text("doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, "
                           "timestep = 1.25e-21: cause unrecorded.\n")
            with self.assertRaises(CharacteriseError):
                characterise.check_log(log)

    def test_placeholder_left_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            template = Path(folder) / "deck.sp"
            template.write_text("title\n.include @HEADER@\n.param m = @MODE@\n")
            self.assertIn(".param m = 1", characterise.fill(template, {"HEADER": "h", "MODE": 1}))
            with self.assertRaisesRegex(CharacteriseError, "@MODE@"):
                characterise.fill(template, {"HEADER": "h"})

    def test_params_round_trip(self):
        # the loop model's own strict reader takes what the fit writes
        params = {name: 0.001 * (k + 1) for k, name in enumerate(characterise.PARAM_NAMES)}
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model.params"
            characterise.write_params(path, params, ["test"])
            for name, value in model.read_params(path).items():
                self.assertAlmostEqual(value, params[name], delta=1e-9 * abs(params[name]))
            text = path.read_text()
            for name in characterise.ESTIMATES:
                self.assertIn(f"# {name} is an estimate", text)

            path.write_text(text.replace("noise_amp2", "# noise_amp2"))
            with self.assertRaisesRegex(model.ModelError, "noise_amp2"):
                model.read_params(path)

    def test_command_without_signoff_fails(self):
        environment = {name: value for name, value in os.environ.items()
                       if not name.startswith("SIGNOFF_")}
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(SCRIPT), "--mode", "0", "--out", folder],
                                    env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_HEADER", result.stderr)


if __name__ == "__main__":
    unittest.main()
