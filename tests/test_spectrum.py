# ------------------------------------------------------------------------------
# test_spectrum.py  --  tests of the SNDR measurement
# ------------------------------------------------------------------------------

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import ideal_loop  # noqa: E402
import spectrum    # noqa: E402

SCRIPT = ROOT / "scripts" / "spectrum.py"

AMPLITUDE  = 0.5
TONE_POWER = AMPLITUDE ** 2 / 2


def tone(clocks, position, amplitude=AMPLITUDE):
    n = np.arange(clocks)
    return amplitude * np.sin(2 * np.pi * position * n / clocks)


def white(clocks, rms, seed=1):
    return rms * np.random.default_rng(seed).standard_normal(clocks)


def noise_share(clocks, osr):
    """White variance share of the noise bins, counted here on its own."""
    edge = clocks // (2 * osr)
    count = (edge - 3 + 1) - 7
    return count / (clocks / 2)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

class KnownAnswers(unittest.TestCase):

    # Long records keep the scatter of the noise estimate near 0.06 dB.
    CASES = ((0, 2 ** 20, 3e-3), (1, 2 ** 22, 1e-3))

    def test_white_noise_at_known_snr(self):
        for mode, clocks, rms in self.CASES:
            with self.subTest(mode=mode):
                osr = spectrum.OSR[mode]
                bin_ = spectrum.tone_bin(mode, clocks)
                expected = 10 * np.log10(TONE_POWER / (rms ** 2 * noise_share(clocks, osr)))
                measured = spectrum.mode_sndr(tone(clocks, bin_) + white(clocks, rms), mode)
                self.assertAlmostEqual(measured, expected, delta=0.2)

    def test_twice_the_noise_power(self):
        for mode, clocks, rms in self.CASES:
            with self.subTest(mode=mode):
                bin_ = spectrum.tone_bin(mode, clocks)
                signal, noise = tone(clocks, bin_), white(clocks, rms, seed=7)
                once = spectrum.mode_sndr(signal + noise, mode)
                twice = spectrum.mode_sndr(signal + np.sqrt(2) * noise, mode)
                self.assertAlmostEqual(once - twice, 10 * np.log10(2), delta=0.2)

    def test_in_band_harmonic(self):
        clocks = 65536
        record = tone(clocks, 73) + tone(clocks, 3 * 73, AMPLITUDE * 1e-3)
        self.assertAlmostEqual(spectrum.sndr(record, 64, 73), 60.0, delta=0.01)

    def test_out_of_band_tones_ignored(self):
        clocks, osr = 65536, 64
        edge = spectrum.band_edge(clocks, osr)
        base = tone(clocks, 73) + white(clocks, 1e-3)
        spurs = tone(clocks, 1, 0.1) + tone(clocks, edge + 2, 0.1)
        self.assertAlmostEqual(spectrum.sndr(base + spurs, osr, 73),
                               spectrum.sndr(base, osr, 73), delta=0.01)

    def test_dc_removed(self):
        clocks = 65536
        base = tone(clocks, 73) + white(clocks, 1e-3)
        self.assertAlmostEqual(spectrum.sndr(base + 0.3, 64, 73),
                               spectrum.sndr(base, 64, 73), delta=1e-6)

    def test_bits_and_levels_agree(self):
        clocks = 65536
        decisions = ideal_loop.loop_decisions(tone(clocks, 73), v=-1.0)
        bits = (decisions > 0).astype(int)
        self.assertAlmostEqual(spectrum.mode_sndr(bits, 0),
                               spectrum.mode_sndr(decisions, 0), delta=1e-9)
        self.assertAlmostEqual(spectrum.mode_sndr(decisions, 0), 69.6, delta=0.1)


# ------------------------------------------------------------------------------
# Bins
# ------------------------------------------------------------------------------

class Bins(unittest.TestCase):

    def test_tone_bins(self):
        self.assertEqual(spectrum.tone_bin(0, 65536), 73)
        self.assertEqual(spectrum.tone_bin(1, 65536), 19)
        self.assertEqual(spectrum.tone_bin(1, 4 * 65536), 76)
        for clocks in (0, 65535, 100000):
            with self.assertRaises(spectrum.SpectrumError):
                spectrum.tone_bin(0, clocks)
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.tone_bin(2, 65536)

    def test_noise_bins(self):
        bins = spectrum.noise_bins(65536, 256, 19)
        self.assertEqual(bins[0], 3)
        self.assertEqual(bins[-1], 128)
        self.assertEqual(len(bins), 126 - 7)
        self.assertNotIn(16, bins)
        self.assertNotIn(22, bins)
        self.assertIn(15, bins)
        self.assertIn(23, bins)

    def test_white_fraction_near_one_over_osr(self):
        for osr in (64, 256):
            fraction = spectrum.band_fraction(2 ** 22, osr, 100)
            self.assertAlmostEqual(fraction * osr, 1.0, delta=0.01)

    def test_shaped_fraction(self):
        osr = 64
        first_order = spectrum.band_fraction(2 ** 22, osr, 100,
                                             lambda f: np.abs(1 - np.exp(-2j * np.pi * f)))
        self.assertAlmostEqual(first_order / (np.pi ** 2 / (3 * osr ** 3)), 1.0, delta=0.02)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

class Refusals(unittest.TestCase):

    def test_tone_off_its_bin(self):
        clocks = 65536
        for position in (73.5, 73.01, 74.0, 72.0):
            with self.subTest(position=position):
                with self.assertRaises(spectrum.SpectrumError):
                    spectrum.sndr(tone(clocks, position) + white(clocks, 1e-4), 64, 73)

    def test_tone_on_its_bin_accepted(self):
        clocks = 65536
        spectrum.sndr(tone(clocks, 73) + white(clocks, 1e-2), 64, 73)

    def test_tone_outside_band(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.sndr(tone(65536, 200), 256, 200)

    def test_empty_and_constant_records(self):
        for record in ([], np.ones(65536), [np.nan] * 65536):
            with self.assertRaises(spectrum.SpectrumError):
                spectrum.sndr(record, 64, 73)


# ------------------------------------------------------------------------------
# Record files
# ------------------------------------------------------------------------------

class RecordFiles(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="spectrum_")
        self.dir = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text, name="record.bits"):
        path = self.dir / name
        path.write_text(text)
        return path

    def test_reads_bits(self):
        path = self.write("0110\n10\nend 6\n")
        self.assertEqual(spectrum.read_bits(path).tolist(), [0, 1, 1, 0, 1, 0])
        path = self.write("01 10\n")
        self.assertEqual(spectrum.read_bits(path).tolist(), [0, 1, 1, 0])

    def test_bad_files(self):
        cases = {"empty": "", "blank": "\n\n", "letter": "0110x1\n", "two": "0120\n",
                 "short": "0110\nend 5\n", "long": "0110\nend 3\n", "count": "0110\nend four\n",
                 "only_end": "end 0\n"}
        for name, text in cases.items():
            with self.subTest(name=name):
                with self.assertRaises(spectrum.SpectrumError):
                    spectrum.read_bits(self.write(text, name))
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.read_bits(self.dir / "missing.bits")

    def run_cli(self, path, mode="0"):
        return subprocess.run([sys.executable, str(SCRIPT), str(path), "--mode", mode],
                              capture_output=True, text=True)

    def test_cli(self):
        clocks = 65536
        bits = ideal_loop.loop_decisions(tone(clocks, 73), v=-1.0) > 0
        text = "\n".join("".join("1" if bit else "0" for bit in bits[i:i + 64])
                         for i in range(0, clocks, 64))
        result = self.run_cli(self.write(text + f"\nend {clocks}\n"))
        self.assertEqual(result.returncode, 0, result.stderr)
        name, value = result.stdout.strip().split(" = ")
        self.assertEqual(name, "sndr_db")
        self.assertAlmostEqual(float(value), 69.6, delta=0.1)

    def test_cli_failures(self):
        for path in (self.dir / "missing.bits", self.write("", "empty.bits"),
                     self.write("01x0\n", "garbled.bits"), self.write("0101\n", "short.bits")):
            with self.subTest(path=path.name):
                result = self.run_cli(path)
                self.assertEqual(result.returncode, 1)
                self.assertIn("spectrum:", result.stderr)
                self.assertNotIn("sndr_db", result.stdout)


if __name__ == "__main__":
    unittest.main()
