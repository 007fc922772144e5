# ------------------------------------------------------------------------------
# test_readout.py  --  tests of the sinc3 reading path
# ------------------------------------------------------------------------------

import os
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
import readout     # noqa: E402

SCRIPT = ROOT / "scripts" / "readout.py"
KNOWN  = ROOT / "tests" / "cases" / "readout_known.txt"

SETTLE  = 12
SEGMENT = 264
RATIO   = 64

RIPPLE_PP     = 0.1
RIPPLE_PERIOD = 800e-9
RIPPLE_NAMES  = readout.COLUMNS + ("vdd",)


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


def segments_record(segments, levels=None, rippled=(), settle=SETTLE, length=SEGMENT,
                    **options):
    """Record whose segment i takes its bits from segments[i], mark in phase 2.

    The input steps to levels[i] (zero if not given) at each mark, and the
    supply carries a square ripple through the segments listed in rippled.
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

    levels = np.zeros(len(segments)) if levels is None else levels
    ends = marks[1:] + [np.inf]
    waves = [ideal_loop.square(marks[index], ends[index], RIPPLE_PP, RIPPLE_PERIOD)
             for index in rippled]
    columns = ideal_loop.record(clocks, ideal_loop.steps(marks, levels), marks,
                                decisions=2 * np.asarray(decisions) - 1,
                                ripple_of_t=lambda t: sum((wave(t) for wave in waves),
                                                          np.zeros_like(t)),
                                **options)
    return columns


def pattern_segments(ones):
    """Segments that repeat a 64-bit period holding each count of ones."""
    return [np.tile(spread(count), 4) for count in ones]


def parse_segment(field):
    """Ones per period, input level and ripple of one field such as 42@+0.25~."""
    ones, level = field.rstrip("~").split("@")
    return int(ones), float(level), field.endswith("~")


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
                segments = [parse_segment(field) for field in fields[1:] if "=" not in field]
                expected = dict(field.split("=") for field in fields[1:] if "=" in field)
                cases.append((fields[0], segments,
                              {name: float(value) for name, value in expected.items()}))
        self.assertGreaterEqual(len(cases), 20)

        for number, (mode, segments, expected) in enumerate(cases):
            with self.subTest(case=number, mode=mode):
                ones, levels, ripple = zip(*segments)
                rippled = [index for index, flag in enumerate(ripple) if flag]
                run_dir = self.run_dir / f"case{number}"
                run_dir.mkdir()
                columns = segments_record(pattern_segments(ones), levels, rippled)
                names = RIPPLE_NAMES if mode == "ripple" else readout.COLUMNS
                ideal_loop.write_tran(run_dir / "tran.txt", columns, names=names)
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
        return segments_record([np.tile(spread(32), 4)] * segments, [0, 0.25, -0.5, 0][:segments])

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

    def test_missing_input_column(self):
        path = self.write(self.good_columns(), names=("time", "clk", "dout", "ph1e", "mark"))
        self.assert_rejected("dc", path, "missing column uin")

    def test_garbled_input(self):
        path = self.write(self.good_columns())
        lines = path.read_text().splitlines()
        fields = lines[43].split()
        fields[4] = fields[4] + "V"
        lines[43] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
        self.assert_rejected("dc", path, "cannot parse")

    def test_ripple_without_supply(self):
        columns = segments_record(pattern_segments([40, 16, 41, 17]), [0.25, -0.5, 0.25, -0.5],
                                  rippled=[2, 3])
        self.assert_rejected("ripple", self.write(columns), "missing column vdd")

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


# ------------------------------------------------------------------------------
# Expected readings from the recorded input
# ------------------------------------------------------------------------------

class InputLevels(RunFolder):

    def figures(self, mode, columns):
        names = RIPPLE_NAMES if mode == "ripple" else readout.COLUMNS
        return readout.figures(mode, self.write(columns, names=names), self.run_dir)

    # The ideal loop reads each level to within the sinc3 error, so every
    # figure is small, while readings judged against the rows' own levels
    # would be off by 10 %FS or more.
    def test_ideal_loop_at_other_levels(self):
        clocks = SETTLE + 3 * SEGMENT + 2
        marks = [ideal_loop.mark_time(SETTLE + index * SEGMENT) for index in range(3)]
        for levels in ((0, 0.4, -0.3), (-0.3, 0, 0.4), (0.4, -0.3, 0)):
            with self.subTest(levels=levels):
                columns = ideal_loop.record(clocks, ideal_loop.steps(marks, levels), marks)
                figures = self.figures("dc", columns)
                for name in ("error_pos_pct", "error_neg_pct"):
                    self.assertLess(figures[name], 0.1, name)
                self.assertLess(abs(figures["zero_pct"]), 0.1)

        clocks = SETTLE + 2 * SEGMENT + 2
        for levels in ((0.4, -0.3), (-0.3, 0.4)):
            with self.subTest(levels=levels):
                columns = ideal_loop.record(clocks, ideal_loop.steps(marks[:2], levels), marks[:2])
                self.assertLess(self.figures("fullscale", columns)["error_pct"], 0.1)

    # Each slip in the expected level moves a figure by 1 %FS or more, or
    # stops the script.
    def test_level_slips_are_caught(self):
        records = {"dc": segments_record(pattern_segments([33, 46, 23]), [0, 0.4, -0.3]),
                   "fullscale": segments_record(pattern_segments([45, 22]), [0.4, -0.3])}
        truth = {mode: self.figures(mode, columns) for mode, columns in records.items()}
        self.assertAlmostEqual(truth["dc"]["error_pos_pct"], 0.625, places=9)
        self.assertAlmostEqual(truth["dc"]["error_neg_pct"], 1.25, places=9)
        self.assertAlmostEqual(truth["fullscale"]["error_pct"], 1.25, places=9)

        for scale in (2.0, 0.5, -1.0):
            for mode in records:
                with self.subTest(scale=scale, mode=mode):
                    with mock.patch.object(readout, "FULL_SCALE_V",
                                           readout.FULL_SCALE_V / scale):
                        try:
                            slipped = self.figures(mode, records[mode])
                        except readout.ReadoutError:
                            continue
                    moved = max(abs(slipped[name] - truth[mode][name])
                                for name in truth[mode] if name != "zero_pct")
                    self.assertGreater(moved, 1.0)

    # The rippled segments come in the other order. Each compared with the
    # ripple-free one at the other input would shift by 75 %FS or more.
    def test_ripple_pairs_by_input(self):
        columns = segments_record(pattern_segments([45, 22, 21, 47]), [0.4, -0.3, -0.3, 0.4],
                                  rippled=[2, 3])
        figures = self.figures("ripple", columns)
        self.assertAlmostEqual(figures["shift_pos_pct"], 6.25, places=9)
        self.assertAlmostEqual(figures["shift_neg_pct"], 3.125, places=9)


class BadLevels(BadRecords):

    def dc_columns(self, levels, **options):
        return segments_record(pattern_segments([33, 46, 23]), levels, **options)

    # Segment 1 opens at clock 276, so its window runs from the rising edge of
    # clock 277 to that of clock 532. A 1 mV step inside it must stop the
    # script; one after it changes nothing.
    def test_input_moves_in_window(self):
        columns = self.dc_columns([0, 0.4, -0.3])
        time = columns["time"]
        first = SETTLE + SEGMENT + 1
        for start_clock, clocks, accepted in ((first, 255, False), (first + 254, 1, False),
                                              (first - 1, 0.8, True), (first + 255, 8, True)):
            with self.subTest(start_clock=start_clock):
                moved = dict(columns)
                start = ideal_loop.rise_time(start_clock) + 0.1 * ideal_loop.PERIOD
                inside = (time > start) & (time < start + clocks * ideal_loop.PERIOD)
                moved["uin"] = np.where(inside, columns["uin"] + 0.001, columns["uin"])
                path = self.write(moved)
                if accepted:
                    figures = readout.figures("dc", path, self.run_dir)
                    self.assertAlmostEqual(figures["error_pos_pct"], 0.625, places=9)
                else:
                    self.assert_rejected("dc", path, "segment 1: input moves by")

    def test_zero_segment_off_zero(self):
        for levels in ((0.01, 0.4, -0.3), (0, 0, -0.3)):
            with self.subTest(levels=levels):
                path = self.write(self.dc_columns(list(levels)))
                self.assert_rejected("dc", path, "exactly one segment at zero input")

    def test_signs_that_do_not_fit(self):
        for levels in ((0, 0.4, 0.3), (0, -0.4, -0.3)):
            with self.subTest(levels=levels):
                path = self.write(self.dc_columns(list(levels)))
                self.assert_rejected("dc", path, "need one positive and one negative")
        for levels in ((0.4, 0.3), (-0.4, -0.3), (0.4, 0)):
            with self.subTest(levels=levels):
                path = self.write(segments_record(pattern_segments([45, 22]), list(levels)))
                self.assert_rejected("fullscale", path, "need one positive and one negative")

    def test_input_beyond_full_scale(self):
        path = self.write(segments_record(pattern_segments([60, 22]), [1.2, -0.3]))
        self.assert_rejected("fullscale", path, "beyond full scale")

    def test_ripple_pair_mismatch(self):
        columns = segments_record(pattern_segments([45, 22, 47, 21]), [0.4, -0.3, 0.35, -0.3],
                                  rippled=[2, 3])
        path = self.write(columns, names=RIPPLE_NAMES)
        self.assert_rejected("ripple", path, "no ripple-free reading at its input")

    def test_ripple_missing_or_everywhere(self):
        for rippled in ((), (3,), (1, 2, 3), (0, 1, 2, 3)):
            with self.subTest(rippled=rippled):
                columns = segments_record(pattern_segments([45, 22, 47, 21]),
                                          [0.4, -0.3, 0.4, -0.3], rippled=rippled)
                path = self.write(columns, names=RIPPLE_NAMES)
                self.assert_rejected("ripple", path, "two ripple-free and two rippled")

    def test_ripple_signs_that_do_not_fit(self):
        columns = segments_record(pattern_segments([45, 22, 47, 21]), [0.4, 0.3, 0.4, 0.3],
                                  rippled=[2, 3])
        path = self.write(columns, names=RIPPLE_NAMES)
        self.assert_rejected("ripple", path, "need one positive and one negative")


if __name__ == "__main__":
    unittest.main()
