# ------------------------------------------------------------------------------
# test_timing.py  --  tests of the speed and tolerance figures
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
import timing      # noqa: E402

SCRIPT = ROOT / "scripts" / "timing.py"
SETTLE = 12


def write_log(path, lines):
    path.write_text("\n".join(["Circuit: * run at tt"] + lines + ["Note: done"]) + "\n")


def write_reading(path, density_pattern):
    """A one-segment record whose bits repeat the given pattern."""
    clocks = SETTLE + 270
    pattern = np.resize(np.asarray(density_pattern, dtype=float), clocks)
    mark = ideal_loop.mark_time(SETTLE)
    columns = ideal_loop.record(clocks, lambda t: np.zeros_like(t), [mark], decisions=pattern)
    ideal_loop.write_tran(path, columns)


class AnalysisTimes(unittest.TestCase):

    def setUp(self):
        self.dir = Path(tempfile.mkdtemp())

    def test_two_times_in_order(self):
        log = self.dir / "run.log"
        write_log(log, ["Total analysis time (seconds) = 120.5",
                        "Total analysis time (seconds) = 360.25"])
        self.assertEqual(timing.analysis_times(log), [120.5, 360.25])

    def test_missing_log(self):
        with self.assertRaises(timing.TimingError):
            timing.analysis_times(self.dir / "run.log")

    def test_garbled_time(self):
        log = self.dir / "run.log"
        write_log(log, ["Total analysis time (seconds) = 120.5",
                        "Total analysis time (seconds) = twelve"])
        with self.assertRaises(timing.TimingError):
            timing.analysis_times(log)

    def test_one_time_missing(self):
        log = self.dir / "run.log"
        write_log(log, ["Total analysis time (seconds) = 120.5"])
        with self.assertRaises(timing.TimingError):
            timing.analysis_times(log)


class Figures(unittest.TestCase):

    def setUp(self):
        self.dir = Path(tempfile.mkdtemp())
        write_log(self.dir / "run.log", ["Total analysis time (seconds) = 100",
                                         "Total analysis time (seconds) = 300"])

    def test_per_clock_and_shift(self):
        # densities 5/8 and 1/2 read +0.25 and 0 FS exactly
        write_reading(self.dir / "tran_1e3.txt", [1, 1, 1, 1, 1, -1, -1, -1])
        write_reading(self.dir / "tran_1e4.txt", [1, -1])
        results = timing.figures(self.dir, clocks=100)
        self.assertAlmostEqual(results["cpu_per_clock_1e3_s"], 1.0)
        self.assertAlmostEqual(results["cpu_per_clock_1e4_s"], 3.0)
        self.assertAlmostEqual(results["reading_1e3_pct"], 25.0, places=6)
        self.assertAlmostEqual(results["reading_1e4_pct"], 0.0, places=6)
        self.assertAlmostEqual(results["reading_shift_pct"], 25.0, places=6)

    def test_missing_record_fails_from_the_command_line(self):
        write_reading(self.dir / "tran_1e3.txt", [1, -1])
        status = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(self.dir)],
                                capture_output=True, text=True)
        self.assertNotEqual(status.returncode, 0)
        self.assertIn("timing:", status.stderr)


if __name__ == "__main__":
    unittest.main()
