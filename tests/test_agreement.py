# ------------------------------------------------------------------------------
# test_agreement.py  --  Agreement, transfer and command-deck measurements
# ------------------------------------------------------------------------------

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import agreement                                               # noqa: E402
import command_deck                                            # noqa: E402
import readout                                                 # noqa: E402
import transfer                                                # noqa: E402

CASES = ROOT / "tests" / "cases" / "agreement"


# ==============================================================================
# Agreement
# ==============================================================================

class MaxDifference(unittest.TestCase):

    def test_known_answer(self):
        worst, level = agreement.max_difference({0.25: 0.2510, -0.5: -0.4990},
                                                {0.25: 0.2500, -0.5: -0.5010})
        self.assertAlmostEqual(worst, 0.2, places=9)
        self.assertEqual(level, -0.5)

    def test_worst_in_either_order(self):
        small, large = {0.25: 0.2505, -0.5: -0.5030}, {0.25: 0.2500, -0.5: -0.5000}
        worst, level = agreement.max_difference(small, large)
        self.assertAlmostEqual(worst, 0.3, places=9)
        self.assertEqual(level, -0.5)
        swapped = {0.25: 0.2530, -0.5: -0.5005}
        worst, level = agreement.max_difference(swapped, large)
        self.assertAlmostEqual(worst, 0.3, places=9)
        self.assertEqual(level, 0.25)

    def test_sign_of_difference_does_not_matter(self):
        a, b = {0.25: 0.2520}, {0.25: 0.2500}
        self.assertAlmostEqual(agreement.max_difference(a, b)[0],
                               agreement.max_difference(b, a)[0], places=12)

    def test_levels_must_match(self):
        with self.assertRaises(agreement.AgreementError):
            agreement.max_difference({0.25: 0.25}, {-0.5: -0.5})

    def test_missing_or_garbled_readings_fail(self):
        with self.assertRaises(agreement.AgreementError):
            agreement.max_difference({}, {})
        with self.assertRaises(agreement.AgreementError):
            agreement.max_difference({0.25: None}, {0.25: 0.25})
        with self.assertRaises(agreement.AgreementError):
            agreement.max_difference({0.25: 25.0}, {0.25: 0.25})

    def test_leading_match(self):
        self.assertEqual(agreement.leading_match([1, 0, 1, 1], [1, 0, 0, 1]), 2)
        self.assertEqual(agreement.leading_match([0, 1], [0, 1]), 2)
        self.assertEqual(agreement.leading_match([1], [0]), 0)


# ==============================================================================
# Transfer
# ==============================================================================

def segment(index, level, value):
    return readout.Segment(index, level, value, None)


class TransferErrors(unittest.TestCase):

    def test_known_answer(self):
        zero, rows = transfer.errors([segment(0, 0.0, 0.002),
                                      segment(1, 0.5, 0.503),
                                      segment(2, -0.25, -0.250)])
        self.assertAlmostEqual(zero, 0.002)
        self.assertAlmostEqual(rows[0][2], 0.001, places=12)
        self.assertAlmostEqual(rows[1][2], -0.002, places=12)

    def test_zero_must_come_first(self):
        with self.assertRaises(readout.ReadoutError):
            transfer.errors([segment(0, 0.5, 0.5), segment(1, 0.0, 0.0)])

    def test_repeated_zero_fails(self):
        with self.assertRaises(readout.ReadoutError):
            transfer.errors([segment(0, 0.0, 0.0), segment(1, 0.0, 0.0)])

    def test_names(self):
        self.assertEqual(transfer.name(0.15), "error_p15_pct")
        self.assertEqual(transfer.name(-0.75), "error_m75_pct")


# ==============================================================================
# Command decks
# ==============================================================================

class CommandDeck(unittest.TestCase):

    def test_leaf_cells_replaced_and_params_last(self):
        text = command_deck.build(CASES / "deck" / "bench.sp", "/kit/header.spice",
                                  CASES / "netlist.spice", {"mode": 1, "upos": 0.25})
        lines = text.splitlines()
        self.assertEqual(lines[0], "* case bench")
        self.assertEqual(lines[1], ".include /kit/header.spice")
        self.assertNotIn("leaf.spice", text)
        self.assertIn(f".include {(CASES / 'upper.spice').resolve()}", lines)
        self.assertIn("set num_threads=1", lines[lines.index(".control") + 1])
        self.assertEqual(lines[-3:], [".param mode=1", ".param upos=0.25", ".end"])

    def test_missing_deck_fails(self):
        with self.assertRaises(command_deck.DeckError):
            command_deck.build(CASES / "none.sp", "h", CASES / "netlist.spice", {})

    def test_missing_include_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "bad.sp"
            deck.write_text("* bad\n.include nowhere.spice\n.end\n")
            with self.assertRaises(command_deck.DeckError):
                command_deck.build(deck, "h", CASES / "netlist.spice", {})

    def test_deck_without_end_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "cut.sp"
            deck.write_text("* cut\nR1 a 0 1k\n")
            with self.assertRaises(command_deck.DeckError):
                command_deck.build(deck, "h", CASES / "netlist.spice", {})

    def test_missing_environment_fails(self):
        with self.assertRaises(command_deck.DeckError):
            command_deck.environment("TAHRA_UNSET_VARIABLE")


if __name__ == "__main__":
    unittest.main()
