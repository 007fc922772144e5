# ------------------------------------------------------------------------------
# test_flow_figures.py  --  tests of the sinc3 flow figures
# ------------------------------------------------------------------------------

import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import flow_figures  # noqa: E402

SCRIPT = ROOT / "scripts" / "flow_figures.py"
CASE   = ROOT / "tests" / "cases" / "flow"
LOGS   = CASE / flow_figures.LOG_FOLDER

KNOWN = {
    "route_violations": 4,
    "slack_slow_ns":    -0.412,
    "slack_fast_ns":    0.134,
    "area_um2":         33615.99,
}


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

class WorkCopy(unittest.TestCase):
    """Each test gets its own copy of the known work folder."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = Path(self.folder.name) / "flow"
        shutil.copytree(CASE, self.work)
        self.logs = self.work / flow_figures.LOG_FOLDER

    def tearDown(self):
        self.folder.cleanup()

    def edit(self, name, old, new):
        path = self.logs / name
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))

    def sta_log(self, setup, hold, corner="slow"):
        path = self.logs / f"sta_{corner}.log"
        path.write_text(f"corner = {corner}\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\n")
        return path


# ------------------------------------------------------------------------------
# Known reports
# ------------------------------------------------------------------------------

class KnownReports(unittest.TestCase):

    def test_known_figures(self):
        values = flow_figures.figures(CASE)
        self.assertEqual(values["route_violations"], KNOWN["route_violations"])
        for name in ("slack_slow_ns", "slack_fast_ns", "area_um2"):
            self.assertAlmostEqual(values[name], KNOWN[name], places=6, msg=name)

    def test_negative_slack_stays_negative(self):
        self.assertLess(flow_figures.corner_slack(LOGS / "sta_slow.log", "slow"), 0)

    def test_last_drc_count_and_last_antenna_check(self):
        # 3 from the router's last iteration, 1 from the final antenna check
        self.assertEqual(flow_figures.route_violations(LOGS / "5_2_route.log"), 4)

    def test_prints_exactly_four_figures(self):
        run = subprocess.run([sys.executable, str(SCRIPT), str(CASE)],
                             capture_output=True, text=True)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(run.stdout.splitlines(), [
            "route_violations = 4",
            "slack_slow_ns = -0.412",
            "slack_fast_ns = 0.134",
            "area_um2 = 33616",
        ])


# ------------------------------------------------------------------------------
# Worst of setup and hold
# ------------------------------------------------------------------------------

class WorstOf(WorkCopy):

    def test_setup_worse(self):
        path = self.sta_log(0.2, 0.5)
        self.assertAlmostEqual(flow_figures.corner_slack(path, "slow"), 0.2)

    def test_hold_worse(self):
        path = self.sta_log(0.5, 0.2)
        self.assertAlmostEqual(flow_figures.corner_slack(path, "slow"), 0.2)

    def test_negative_hold_beats_positive_setup(self):
        path = self.sta_log(3.0, -0.05)
        self.assertAlmostEqual(flow_figures.corner_slack(path, "slow"), -0.05)

    def test_corners_not_swapped(self):
        self.sta_log(1.5, 2.5, corner="slow")
        self.sta_log(4.5, 0.7, corner="fast")
        values = flow_figures.figures(self.work)
        self.assertAlmostEqual(values["slack_slow_ns"], 1.5)
        self.assertAlmostEqual(values["slack_fast_ns"], 0.7)

    def test_antenna_alone(self):
        self.edit("5_2_route.log", "Number of violations = 3.", "Number of violations = 0.")
        self.assertEqual(flow_figures.route_violations(self.logs / "5_2_route.log"), 1)


# ------------------------------------------------------------------------------
# Missing and garbled reports
# ------------------------------------------------------------------------------

class BadReports(WorkCopy):

    def assertFails(self):
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.figures(self.work)
        run = subprocess.run([sys.executable, str(SCRIPT), str(self.work)],
                             capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertEqual(run.stdout, "")
        self.assertIn("flow_figures:", run.stderr)

    def test_missing_files(self):
        for name in ("5_2_route.log", "sta_slow.log", "sta_fast.log", "6_report.json"):
            with self.subTest(name=name):
                moved = self.logs / f"{name}.away"
                (self.logs / name).rename(moved)
                self.assertFails()
                moved.rename(self.logs / name)

    def test_missing_work_folder(self):
        shutil.rmtree(self.work)
        self.assertFails()

    def test_garbled_slack(self):
        self.edit("sta_fast.log", "hold_slack_ns = 0.134", "hold_slack_ns = 0.1.34")
        self.assertFails()

    def test_slack_not_a_number(self):
        self.edit("sta_slow.log", "setup_slack_ns = -0.412", "setup_slack_ns = nan")
        self.assertFails()

    def test_missing_hold_line(self):
        self.edit("sta_slow.log", "hold_slack_ns = 0.287\n", "")
        self.assertFails()

    def test_slack_given_twice(self):
        self.edit("sta_fast.log", "hold_slack_ns = 0.134", "hold_slack_ns = 0.134\nhold_slack_ns = 0.9")
        self.assertFails()

    def test_wrong_corner(self):
        self.edit("sta_fast.log", "corner = fast", "corner = slow")
        self.assertFails()

    def test_garbled_drc_count(self):
        self.edit("5_2_route.log", "Number of violations = 3.", "Number of violations = three.")
        self.assertFails()

    def test_garbled_antenna_count(self):
        self.edit("5_2_route.log", "Found 1 net violations.", "Found net violations.")
        self.assertFails()

    def test_routing_not_complete(self):
        self.edit("5_2_route.log", "[INFO DRT-0198] Complete detail routing.\n", "")
        self.assertFails()

    def test_no_antenna_check_after_routing(self):
        path = self.logs / "5_2_route.log"
        lines = path.read_text().splitlines(keepends=True)
        path.write_text("".join(line for line in lines if "ANT-0002" not in line))
        self.assertFails()

    def test_garbled_json(self):
        self.edit("6_report.json", '"finish__design__core__area": 33615.99,',
                  '"finish__design__core__area": 33615.99')
        self.assertFails()

    def test_area_missing(self):
        self.edit("6_report.json", '"finish__design__core__area": 33615.99,', "")
        self.assertFails()


if __name__ == "__main__":
    unittest.main()
