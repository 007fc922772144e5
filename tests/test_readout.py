# ------------------------------------------------------------------------------
# test_readout.py  --  tests of the sinc3 reading path
# ------------------------------------------------------------------------------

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
import readout     # noqa: E402

SCRIPT = ROOT / "scripts" / "readout.py"
KNOWN  = ROOT / "tests" / "cases" / "readout_known.txt"

SETTLE  = 12
SEGMENT = 264
RATIO   = 64


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def spread(ones, length=64):
    """One period of length bits holding the given number of ones, spread out."""
    i = np.arange(length)
    return ((i + 1) * ones // length - i * ones // length).astype(int)


def independent_word(bits, rate=RATIO):
    """Word of the 4th decimation instant, from three boxcars applied in turn."""
    x = 2 * np.asarray(bits[:4 * rate], dtype=np.int64) - 1
    for _ in range(3):
        x = np.array([x[max(0, n - rate + 1):n + 1].sum() for n in range(len(x))])
    return int(x[4 * rate - 1])


def segments_record(segments, settle=SETTLE, length=SEGMENT, **options):
    """Record whose segment i takes its bits from segments[i], mark in phase 2.

    The bits outside the segments alternate, so that a misplaced start
    changes the reading.
    """
    clocks = settle + length * len(segments) + 2
    decisions = np.array([1, 0] * (clocks // 2 + 1))[:clocks]
    marks = []
    for index, bits in enumerate(segments):
        start = settle + index * length
        marks.append(ideal_loop.mark_time(start))
        decisions[start:start + len(bits)] = bits
    columns = ideal_loop.record(clocks, lambda t: np.zeros_like(t), marks,
                                decisions=2 * np.asarray(decisions) - 1, **options)
    return columns


def run_cli(mode, run_dir, tran=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    command = [sys.executable, str(SCRIPT), mode] + (["--tran", str(tran)] if tran else [])
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        parts = line.split(" = ")
        if len(parts) == 2:
            figures[parts[0]] = float(parts[1])
    return result, figures


class RunFolder(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="readout_")
        self.run_dir = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, columns, name="tran.txt", **options):
        path = self.run_dir / name
        ideal_loop.write_tran(path, columns, **options)
        return path

    def single_reading(self, path):
        trace = readout.load_tran(path)
        starts = readout.segment_starts(trace, 1)
        edges, bits = readout.clock_edges(trace)
        _, segment = readout.segment_bits(edges, bits, starts, 0, 256)
        return readout.reading(segment, self.run_dir)


# ------------------------------------------------------------------------------
# Readings of known bitstreams
# ------------------------------------------------------------------------------

class KnownReadings(RunFolder):

    def test_all_ones_and_zeros(self):
        ones = self.write(segments_record([np.ones(256, dtype=int)]), "ones.txt")
        zeros = self.write(segments_record([np.zeros(256, dtype=int)]), "zeros.txt")
        self.assertEqual(self.single_reading(ones), 1.0)
        self.assertEqual(self.single_reading(zeros), -1.0)

    def test_density_five_eighths(self):
        pattern = np.tile([1, 1, 0, 1, 1, 0, 1, 0], 32)
        path = self.write(segments_record([pattern]))
        self.assertEqual(self.single_reading(path), 0.25)

    def test_supply_level_from_clock(self):
        pattern = np.tile(spread(42), 4)
        path = self.write(segments_record([pattern], vdd=1.62))
        self.assertEqual(self.single_reading(path), 0.3125)

    def test_known_cases(self):
        cases = []
        for line in KNOWN.read_text().splitlines():
            if line.strip() and not line.startswith("#"):
                fields = line.split()
                mode = fields[0]
                ones = [int(field) for field in fields[1:] if "=" not in field]
                expected = dict(field.split("=") for field in fields[1:] if "=" in field)
                cases.append((mode, ones, {name: float(value) for name, value in expected.items()}))
        self.assertGreaterEqual(len(cases), 8)

        for number, (mode, ones, expected) in enumerate(cases):
            with self.subTest(case=number, mode=mode):
                segments = [np.tile(spread(count), 4) for count in ones]
                run_dir = self.run_dir / f"case{number}"
                run_dir.mkdir()
                ideal_loop.write_tran(run_dir / "tran.txt", segments_record(segments))
                result, figures = run_cli(mode, run_dir)
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertEqual(set(figures), set(expected))
                for name, value in expected.items():
                    self.assertAlmostEqual(figures[name], value, places=6, msg=name)


# ------------------------------------------------------------------------------
# Segment start
# ------------------------------------------------------------------------------

class SegmentStart(RunFolder):

    # Zeros then ones, with the step where the window's weight peaks, so that
    # one clock of misalignment moves the reading by about 2 %FS.
    def test_one_clock_shift_is_caught(self):
        clocks = SETTLE + SEGMENT + 2
        decisions = np.zeros(clocks, dtype=int)
        decisions[SETTLE + 160:] = 1

        correct = independent_word(decisions[SETTLE:]) / RATIO**3
        early = independent_word(decisions[SETTLE - 1:]) / RATIO**3
        late = independent_word(decisions[SETTLE + 1:]) / RATIO**3
        self.assertGreater(abs(correct - early), 0.01)
        self.assertGreater(abs(correct - late), 0.01)

        # A mark in phase 1 also catches DOUT sampled at the falling edge.
        for offset, expected in ((0.02, correct), (0.25, correct), (0.75, correct),
                                 (0.98, correct), (1.02, late)):
            with self.subTest(offset=offset):
                mark = ideal_loop.rise_time(SETTLE) + offset * ideal_loop.PERIOD
                columns = ideal_loop.record(clocks, lambda t: np.zeros_like(t), [mark],
                                            decisions=2 * decisions - 1)
                self.assertEqual(self.single_reading(self.write(columns)), expected)


# ------------------------------------------------------------------------------
# Sine comparison
# ------------------------------------------------------------------------------

def sine_record(u_of_start, decisions_of=None, settle=16):
    clocks = settle + 1024 + 2
    mark = ideal_loop.mark_time(settle)
    u_of_t = u_of_start(mark)
    decisions = None if decisions_of is None else decisions_of(clocks)
    return ideal_loop.record(clocks, u_of_t, [mark], decisions=decisions)


class SineComparison(RunFolder):

    def test_ideal_loop_record(self):
        frequency = 1 / (1024 * ideal_loop.PERIOD)
        path = self.write(sine_record(lambda mark: ideal_loop.sine(mark, 0.5, frequency)))
        result, figures = run_cli("sine", self.run_dir)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertLess(figures["max_error_pct"], 0.05)
        self.assertGreater(figures["max_error_pct"], 0.0)

        trace = readout.load_tran(path)
        for shift in (-1, 1):
            with self.subTest(shift=shift):
                self.assertGreater(100 * readout.sine_error(trace, self.run_dir, shift), 0.1)

    # DOUT alternates and reads zero, while the input steps from one level to
    # the other halfway, so the errors are the levels themselves.
    def test_worst_word_in_both_orders(self):
        alternating = lambda clocks: np.array([1.0, -1.0] * (clocks // 2 + 1))[:clocks]
        for first, second in ((0.01, 0.03), (0.03, 0.01), (-0.03, 0.01)):
            with self.subTest(first=first, second=second):
                step = lambda mark: ideal_loop.steps([mark + 512 * ideal_loop.PERIOD],
                                                     [second], before=first)
                self.write(sine_record(step, alternating))
                result, figures = run_cli("sine", self.run_dir)
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertAlmostEqual(figures["max_error_pct"], 3.0, places=6)


# ------------------------------------------------------------------------------
# Python sinc3 against sinc3.sv
# ------------------------------------------------------------------------------

class ReferenceFilter(RunFolder):

    def test_matches_rtl_word_for_word(self):
        generator = np.random.default_rng(20240)
        for rate, words in ((64, 24), (256, 8)):
            with self.subTest(rate=rate):
                bits = generator.integers(0, 2, rate * words + rate // 2)
                rtl_instants, rtl_words = readout.rtl_words(bits, rate, self.run_dir)
                instants, reference = readout.sinc3_words(2 * bits - 1, rate)
                self.assertEqual(len(rtl_words), words - 3)
                np.testing.assert_array_equal(rtl_instants, instants)
                np.testing.assert_array_equal(rtl_words, reference)

    def test_independent_word(self):
        bits = np.random.default_rng(7).integers(0, 2, 256)
        instants, words = readout.sinc3_words(2 * bits - 1, RATIO)
        self.assertEqual(instants[0], 256)
        self.assertEqual(words[0], independent_word(bits))


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------

class BadRecords(RunFolder):

    def good_columns(self, segments=3):
        return segments_record([np.tile(spread(32), 4)] * segments)

    def assert_rejected(self, mode, path, message):
        with self.assertRaises(readout.ReadoutError) as caught:
            readout.figures(mode, path, self.run_dir)
        self.assertIn(message, str(caught.exception))
        result, figures = run_cli(mode, self.run_dir, path)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stderr)
        self.assertEqual(figures, {})

    def test_missing_file(self):
        self.assert_rejected("dc", self.run_dir / "absent.txt", "no such file")

    def test_missing_column(self):
        path = self.write(self.good_columns(), names=("time", "clk", "dout", "uin", "mark"))
        self.assert_rejected("dc", path, "missing column ph1e")

    def test_garbled_line(self):
        path = self.write(self.good_columns())
        lines = path.read_text().splitlines()
        fields = lines[40].split()
        fields[1] = fields[1].replace("e", "x")
        lines[40] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
        self.assert_rejected("dc", path, "cannot parse")

    def test_short_line(self):
        path = self.write(self.good_columns())
        lines = path.read_text().splitlines()
        lines[41] = lines[41][:40]
        path.write_text("\n".join(lines) + "\n")
        self.assert_rejected("dc", path, "fields")

    def test_nan(self):
        path = self.write(self.good_columns())
        lines = path.read_text().splitlines()
        fields = lines[42].split()
        fields[2] = "nan"
        lines[42] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
        self.assert_rejected("dc", path, "NaN")

    def test_too_few_rows(self):
        path = self.write(self.good_columns())
        path.write_text("\n".join(path.read_text().splitlines()[:5]) + "\n")
        self.assert_rejected("dc", path, "rows")

    def test_too_few_clocks(self):
        path = self.write(segments_record([np.tile(spread(32), 4)[:200]] * 3, length=200))
        self.assert_rejected("dc", path, "rising CLK edges")

    def test_segment_count(self):
        path = self.write(self.good_columns(segments=4))
        self.assert_rejected("dc", path, "expected 3 segments")
        path = self.write(self.good_columns(segments=2))
        self.assert_rejected("dc", path, "expected 3 segments")

    def test_header_spellings(self):
        columns = self.good_columns()
        for names in (("time", "clk", "dout", "ph1e", "uin", "mark"),
                      ("time", "v(clk)", "V(dout)", "v(ph1e)", "uin", "MARK")):
            with self.subTest(names=names):
                renamed = dict(zip(names, (columns[name] for name in readout.COLUMNS)))
                path = self.write(renamed, names=names)
                figures = readout.figures("dc", path, self.run_dir)
                self.assertAlmostEqual(figures["zero_pct"], 0.0, places=9)
                self.assertAlmostEqual(figures["error_pos_pct"], 25.0, places=9)


if __name__ == "__main__":
    unittest.main()
