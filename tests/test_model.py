# ------------------------------------------------------------------------------
# test_model.py  --  tests of the loop model and its runner
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import ideal_loop  # noqa: E402
import model       # noqa: E402
import spectrum    # noqa: E402

SCRIPT = ROOT / "scripts" / "model.py"
CASES  = ROOT / "tests" / "cases" / "model"
IDEAL  = CASES / "ideal.params"

CLOCKS = 65536

# Quantisation lines of the noise budget at 65,536 clocks (design notes,
# section 5). The precise figure of the ideal loop moves by about a decibel
# with the tone's phase, and reads 99.9 dB with this bench's zero-phase sine,
# so its band is wider.
SQNR_FAST    = 69.6
SQNR_PRECISE = 98.8
SQNR_BAND    = {0: 0.1, 1: 1.2}


def figures(text):
    """name = number lines of a command's output."""
    values = {}
    for line in text.splitlines():
        parts = line.split(" = ")
        if len(parts) == 2 and not line.startswith("#"):
            values[parts[0]] = float(parts[1])
    return values


def in_band_line(noisy_db, quiet_db):
    """The line of what a noisy run adds to a noiseless one, in dB below the tone."""
    return -10 * np.log10(10 ** (-noisy_db / 10) - 10 ** (-quiet_db / 10))


class RunFolder(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory(prefix="model_")
        cls.dir = Path(cls.folder.name)
        cls.image = model.compile_model(cls.dir)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def params(self, **changes):
        params = model.read_params(IDEAL)
        params.update(changes)
        return params

    def sine(self, params, mode, clocks=CLOCKS, **options):
        return model.sine_bits(params, mode, self.dir, clocks=clocks, image=self.image, **options)

    def assert_same_bits(self, bits, expected):
        bits, expected = np.asarray(bits, dtype=int), np.asarray(expected, dtype=int)
        self.assertEqual(len(bits), len(expected))
        differ = np.nonzero(bits != expected)[0]
        self.assertEqual(len(differ), 0, f"{len(differ)} bits differ, the first at bit "
                                         f"{differ[:1].tolist()}")


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

class ParameterFiles(RunFolder):

    BAD = {
        "missing.params":   "missing parameter int2_settle",
        "unknown.params":   "unknown parameter int3_gain",
        "garbled.params":   "expected name = number",
        "duplicate.params": "given twice",
    }

    BENCH = {
        "missing.params":   "parameter int2_settle is missing",
        "unknown.params":   "unknown parameter int3_gain",
        "garbled.params":   "value of int1_gain is not a number",
        "duplicate.params": "int1_leak is given twice",
    }

    def test_ideal_file(self):
        self.assertEqual(model.read_params(IDEAL), model.IDEAL)

    def test_every_case_file_reads(self):
        for path in CASES.glob("*.params"):
            if path.name not in self.BAD:
                with self.subTest(path=path.name):
                    self.assertEqual(set(model.read_params(path)), set(model.NAMES))

    def test_bad_files(self):
        for name, message in self.BAD.items():
            with self.subTest(name=name):
                with self.assertRaisesRegex(model.ModelError, message):
                    model.read_params(CASES / name)
        with self.assertRaisesRegex(model.ModelError, "no such file"):
            model.read_params(CASES / "absent.params")

    def test_bad_values(self):
        for value in ("nan", "inf", "1_000", "0.2.5", "", "0x10", "1e", "0.25 0.5"):
            with self.subTest(value=value):
                path = self.dir / "value.params"
                text = IDEAL.read_text().replace("int1_gain      = 0.25",
                                                 f"int1_gain      = {value}")
                path.write_text(text)
                with self.assertRaises(model.ModelError):
                    model.read_params(path)

    def test_round_trip(self):
        params = self.params(int1_leak=1.25e-3, cmp_offset=-3e-4)
        path = self.dir / "round.params"
        model.write_params(path, params, "round trip")
        self.assertEqual(model.read_params(path), params)
        path.write_text("int1_gain=0.25\n" + "\n".join(
            line for line in path.read_text().splitlines() if not line.startswith("int1_gain")))
        self.assertEqual(model.read_params(path)["int1_gain"], 0.25)

    def test_writer_refuses_incomplete(self):
        params = self.params()
        del params["noise_amp2"]
        with self.assertRaises(model.ModelError):
            model.write_params(self.dir / "short.params", params)
        with self.assertRaises(model.ModelError):
            model.write_params(self.dir / "nan.params", self.params(int1_leak=float("nan")))

    def test_bench_refuses_bad_files(self):
        """The bench checks the file on its own and stops with a non-zero exit."""
        for name, message in self.BENCH.items():
            with self.subTest(name=name):
                result = subprocess.run(
                    ["vvp", "-n", str(self.image), f"+params={CASES / name}",
                     f"+bits={self.dir / 'bad.bits'}", "+amplitude=0.5", "+bin=73",
                     "+clocks=65536"], capture_output=True, text=True)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn(message, result.stdout + result.stderr)


# ------------------------------------------------------------------------------
# Ideal loop
# ------------------------------------------------------------------------------

class IdealLoop(RunFolder):

    def test_sqnr(self):
        for mode, budget in ((0, SQNR_FAST), (1, SQNR_PRECISE)):
            with self.subTest(mode=mode):
                bits = self.sine(IDEAL, mode)
                self.assertAlmostEqual(spectrum.mode_sndr(bits, mode), budget,
                                       delta=SQNR_BAND[mode])

    def test_bits_follow_the_difference_equations(self):
        """Bit n is v[n+1] of scripts/ideal_loop.py started from v = -1."""
        bits = self.sine(IDEAL, 0)
        n = np.arange(CLOCKS)
        decisions = ideal_loop.loop_decisions(0.5 * np.sin(2 * np.pi * 73 * n / CLOCKS), v=-1.0)
        self.assert_same_bits(bits[:-1], decisions[1:] > 0)

    def test_dc_segments_in_order(self):
        segments = [(0.3, 500), (-0.6, 700), (0.1, 300)]
        bits = model.dc_bits(IDEAL, 0, segments, self.dir)
        u = np.concatenate([np.full(length, level) for level, length in segments])
        decisions = ideal_loop.loop_decisions(u, v=-1.0)
        self.assertEqual(len(bits), 1500)
        self.assert_same_bits(bits[:-1], decisions[1:] > 0)

    def test_dc_density(self):
        for level in (0.25, -0.5):
            with self.subTest(level=level):
                bits = model.dc_bits(IDEAL, 0, [(level, 4 * CLOCKS)], self.dir)
                self.assertAlmostEqual(np.mean(bits), (1 + level) / 2, delta=1e-3)


# ------------------------------------------------------------------------------
# Perturbed loops
# ------------------------------------------------------------------------------

def reference_bits(params, u):
    """The loop equations of the parameter file's interface, noiseless, in Python."""
    p = params
    y1, y2, v = 0.0, 0.0, -1.0
    bits = []
    for level in u:
        d1 = p["int1_dac_pos"] if v > 0 else p["int1_dac_neg"]
        s1 = p["int1_gain"] * level - d1 + p["int1_offset"]
        y1 = ((1.0 - p["int1_leak"]) * y1 + s1 - p["int1_deadzone"] * np.sign(s1)
              - p["int1_settle"] * s1 * abs(s1))
        d2 = p["int2_dac_pos"] if v > 0 else p["int2_dac_neg"]
        s2 = p["int2_gain"] * y1 - d2 + p["int2_offset"]
        y2 = ((1.0 - p["int2_leak"]) * y2 + s2 - p["int2_deadzone"] * np.sign(s2)
              - p["int2_settle"] * s2 * abs(s2))
        v = 1.0 if y2 + p["cmp_offset"] > -v * p["cmp_hysteresis"] / 2.0 else -1.0
        bits.append(int(v > 0))
    return bits


class PerturbedLoop(RunFolder):

    EVERY_TERM = {
        "int1_gain": 0.251, "int1_dac_pos": 0.2505, "int1_dac_neg": -0.2497,
        "int1_leak": 1e-3, "int1_offset": 2e-4, "int1_deadzone": 1e-4, "int1_settle": 0.05,
        "int2_gain": 0.49, "int2_dac_pos": 0.126, "int2_dac_neg": -0.124,
        "int2_leak": 2e-3, "int2_offset": -3e-4, "int2_deadzone": 2e-4, "int2_settle": 0.1,
        "cmp_offset": 0.02, "cmp_hysteresis": 2e-3,
    }

    def test_every_term_follows_the_equations(self):
        params = self.params(**self.EVERY_TERM)
        segments = [(0.3, 2000), (-0.55, 2000), (0.05, 2000)]
        u = np.concatenate([np.full(length, level) for level, length in segments])
        self.assert_same_bits(model.dc_bits(params, 0, segments, self.dir),
                              reference_bits(params, u))

    def test_each_term_moves_the_bits(self):
        segments = [(0.3, 2000), (-0.55, 2000)]
        ideal = model.dc_bits(IDEAL, 0, segments, self.dir)
        for name, value in self.EVERY_TERM.items():
            with self.subTest(name=name):
                bits = model.dc_bits(self.params(**{name: value}), 0, segments, self.dir)
                self.assertFalse(np.array_equal(bits, ideal))

    def dc_mean(self, params, level=0.25, clocks=CLOCKS):
        return 2 * np.mean(model.dc_bits(params, 0, [(level, clocks)], self.dir)) - 1

    def test_leak_lowers_sndr(self):
        for mode, drop in ((0, 4), (1, 10)):
            with self.subTest(mode=mode):
                ideal = spectrum.mode_sndr(self.sine(IDEAL, mode), mode)
                leaky = spectrum.mode_sndr(self.sine(CASES / "leak.params", mode), mode)
                self.assertLess(leaky, ideal - drop)

    def test_leak_sets_the_open_integrator_level(self):
        # Without its DAC the first integrator settles at int1_gain*u/int1_leak,
        # and the second loop alone reads 4*y1 as a first-order modulator.
        params = self.params(int1_leak=0.1, int1_dac_pos=0.0, int1_dac_neg=0.0)
        self.assertAlmostEqual(self.dc_mean(params, 0.02), 0.2, delta=1e-3)
        params = self.params(int1_leak=0.05, int1_dac_pos=0.0, int1_dac_neg=0.0)
        self.assertAlmostEqual(self.dc_mean(params, 0.02), 0.4, delta=1e-3)

    def test_gain_scales_the_reading(self):
        self.assertAlmostEqual(self.dc_mean(CASES / "gain.params"), 0.25 * 1.01, delta=2e-4)
        self.assertAlmostEqual(self.dc_mean(CASES / "gain.params", -0.5), -0.5 * 1.01, delta=2e-4)

    def test_offset_shifts_the_reading(self):
        # An offset step of 1e-3 FS against a DAC step of 0.25 FS reads 4e-3 FS.
        self.assertAlmostEqual(self.dc_mean(CASES / "offset.params"), 0.254, delta=2e-4)

    def test_dac_asymmetry_shifts_the_reading(self):
        params = self.params(int1_dac_pos=0.25 * 1.002)
        self.assertLess(self.dc_mean(params, 0.0), -5e-4)
        params = self.params(int1_dac_neg=-0.25 * 1.002)
        self.assertGreater(self.dc_mean(params, 0.0), 5e-4)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

class Noise(RunFolder):

    RECORD = 4 * CLOCKS

    def test_seeds(self):
        params = CASES / "estimate_fast.params"
        first = model.dc_bits(params, 0, [(0.1, 4096)], self.dir, noiseless=False, seed=3)
        again = model.dc_bits(params, 0, [(0.1, 4096)], self.dir, noiseless=False, seed=3)
        other = model.dc_bits(params, 0, [(0.1, 4096)], self.dir, noiseless=False, seed=4)
        quiet = model.dc_bits(params, 0, [(0.1, 4096)], self.dir)
        self.assert_same_bits(first, again)
        self.assertFalse(np.array_equal(first, other))
        self.assert_same_bits(quiet, model.dc_bits(IDEAL, 0, [(0.1, 4096)], self.dir))

    def check_lines(self, **sources):
        """A run with these sources alone adds what their lines say, within 0.5 dB."""
        params = self.params(**sources)
        lines = model.noise_lines(params, 0, self.RECORD)
        names = [line for line, name, _ in model.SOURCES if name in sources]
        expected = -10 * np.log10(sum(10 ** (-lines[name] / 10) for name in names))
        noisy = spectrum.mode_sndr(self.sine(params, 0, self.RECORD), 0)
        quiet = spectrum.mode_sndr(self.sine(params, 0, self.RECORD, noiseless=True), 0)
        self.assertLess(noisy, quiet - 6)
        self.assertAlmostEqual(in_band_line(noisy, quiet), expected, delta=0.5)
        return lines

    def test_white_input_lines(self):
        # Two equal sources at one node must add in power, not in amplitude.
        lines = self.check_lines(noise_cs1=3e-3, noise_amp1=3e-3)
        white = 10 * np.log10(0.125 / (3e-3 ** 2 / 64))
        self.assertAlmostEqual(lines["ktc_cs1"], white, delta=0.2)
        self.assertAlmostEqual(lines["amplifier1"], white, delta=0.2)

    def test_shaped_y1_line(self):
        lines = self.check_lines(noise_amp2=0.02)
        rough = 10 * np.log10(0.125 / (0.02 ** 2 * np.pi ** 2 / (3 * 64 ** 3) / 0.25 ** 2))
        self.assertAlmostEqual(lines["amplifier2"], rough, delta=0.3)

    def test_lines_scale(self):
        base = model.noise_lines(self.params(noise_cs1=1e-4, noise_cs2=1e-3), 1)
        double = model.noise_lines(self.params(noise_cs1=2e-4, noise_cs2=2e-3), 1)
        for name in ("ktc_cs1", "ktc_cs2"):
            self.assertAlmostEqual(base[name] - double[name], 20 * np.log10(2), delta=1e-9)
        self.assertIsNone(base["amplifier1"])
        self.assertIsNone(base["amplifier2"])
        smaller = model.noise_lines(self.params(noise_cs2=1e-3, int1_gain=0.125), 1)
        self.assertAlmostEqual(base["ktc_cs2"] - smaller["ktc_cs2"], 20 * np.log10(2), delta=1e-9)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

class Failures(RunFolder):

    def test_wrong_count(self):
        with self.assertRaisesRegex(model.ModelError, "1000 bits, 1001 expected"):
            model.run_model(IDEAL, self.dir, "count", ["+amplitude=0.5", "+bin=3",
                                                       "+clocks=1000"], 1001, image=self.image)

    def test_run_error(self):
        with self.assertRaisesRegex(model.ModelError, "vvp failed"):
            model.run_model(IDEAL, self.dir, "both", ["+amplitude=0.5", "+segments=x"], 10,
                            image=self.image)

    def test_missing_bits(self):
        with mock.patch.object(model, "_run"):
            with self.assertRaisesRegex(model.ModelError, "no such file"):
                model.run_model(IDEAL, self.dir, "silent", [], 10, image=self.image)

    def test_compile_error(self):
        broken = self.dir / "broken.sv"
        broken.write_text("module tahra_loop (input logic clk;\nendmodule\n")
        with mock.patch.object(model, "MODEL", broken):
            with self.assertRaisesRegex(model.ModelError, "iverilog failed"):
                model.compile_model(self.dir / "broken")

    def test_bad_segments_and_mode(self):
        with self.assertRaises(model.ModelError):
            model.dc_bits(IDEAL, 0, [], self.dir)
        with self.assertRaises(model.ModelError):
            model.dc_bits(IDEAL, 0, [(0.1, 0)], self.dir)
        with self.assertRaises(model.ModelError):
            model.dc_bits(IDEAL, 2, [(0.1, 10)], self.dir)


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

class Commands(RunFolder):

    def run_cli(self, *arguments):
        return subprocess.run([sys.executable, str(SCRIPT)] + list(arguments),
                              capture_output=True, text=True)

    def test_sndr(self):
        result = self.run_cli("sndr", "--params", str(CASES / "estimate_fast.params"),
                              "--mode", "0", "--out", str(self.dir / "sndr"),
                              "--clocks", str(CLOCKS), "--seed", "5")
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        for name in ("sndr_db", "sndr_seed2_db", "seed_spread_db", "quantisation_db",
                     "ktc_cs1_db", "ktc_cs2_db", "amplifier1_db", "amplifier2_db"):
            self.assertIn(name, values)
        self.assertAlmostEqual(values["seed_spread_db"],
                               abs(values["sndr_db"] - values["sndr_seed2_db"]), delta=2e-3)
        self.assertGreater(values["quantisation_db"], values["sndr_db"])
        self.assertAlmostEqual(values["sndr_db"], SQNR_FAST - 0.4, delta=1.0)
        comments = [line for line in result.stdout.splitlines() if line.startswith("#")]
        self.assertTrue(any("estimates" in line for line in comments))
        for line in result.stdout.splitlines():
            self.assertTrue(line.startswith("#") or line in
                            (f"{name} = {value:.3f}" for name, value in values.items()), line)

    def test_sndr_one_seed(self):
        arguments = ["--params", str(CASES / "estimate_fast.params"), "--mode", "0",
                     "--clocks", str(CLOCKS), "--seed", "5"]
        both = figures(self.run_cli("sndr", *arguments, "--out", str(self.dir / "two")).stdout)
        result = self.run_cli("sndr", *arguments, "--seeds", "1", "--out", str(self.dir / "one"))
        self.assertEqual(result.returncode, 0, result.stderr)
        one = figures(result.stdout)
        self.assertNotIn("sndr_seed2_db", one)
        self.assertNotIn("seed_spread_db", one)
        for name in ("sndr_db", "quantisation_db"):
            self.assertEqual(one[name], both[name])

    def test_sndr_ideal_has_no_noise_lines(self):
        result = self.run_cli("sndr", "--params", str(IDEAL), "--mode", "0",
                              "--out", str(self.dir / "ideal"), "--clocks", str(CLOCKS))
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertAlmostEqual(values["sndr_db"], SQNR_FAST, delta=0.1)
        self.assertEqual(values["sndr_db"], values["quantisation_db"])
        self.assertNotIn("ktc_cs1_db", values)

    def test_sndr_failures(self):
        for params in (CASES / "absent.params", CASES / "garbled.params"):
            with self.subTest(params=params.name):
                result = self.run_cli("sndr", "--params", str(params), "--mode", "0",
                                      "--out", str(self.dir / "bad"))
                self.assertEqual(result.returncode, 1)
                self.assertIn("model:", result.stderr)
                self.assertNotIn("sndr_db", result.stdout)
        result = self.run_cli("sndr", "--params", str(IDEAL), "--mode", "0",
                              "--out", str(self.dir / "bad"), "--clocks", "1000")
        self.assertEqual(result.returncode, 1)
        self.assertIn("not a multiple", result.stderr)

    def test_linearity(self):
        result = self.run_cli("linearity", "--params", str(CASES / "offset.params"),
                              "--mode", "0", "--out", str(self.dir / "linearity"),
                              "--levels", "3", "--low", "-0.5", "--high", "0.5",
                              "--clocks", "8192")
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        rows = [line.split() for line in result.stdout.splitlines()
                if re.match(r"#\s+[+-]\d", line)]
        self.assertEqual([float(row[1]) for row in rows], [-0.5, 0.0, 0.5])
        self.assertAlmostEqual(values["max_mean_error_pct"], 0.4, delta=0.03)
        for row in rows:
            self.assertAlmostEqual(float(row[5]), 0.4, delta=0.03)
            self.assertAlmostEqual(float(row[3]), 0.4, delta=0.1)


class LargestError(unittest.TestCase):

    def test_both_orders(self):
        levels = np.array([-0.5, 0.0, 0.5])
        self.assertAlmostEqual(model.largest_error(levels, levels + [0.0, -0.02, 0.01]), 0.02)
        self.assertAlmostEqual(model.largest_error(levels, levels + [0.01, 0.0, -0.02]), 0.02)
        self.assertAlmostEqual(model.largest_error(levels, levels + [0.03, 0.0, -0.02]), 0.03)


if __name__ == "__main__":
    unittest.main()
