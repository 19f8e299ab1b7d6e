# ----------------------------------------------------------------------------
# test_trip_search.py    bisection of the comparator offset bench
# ----------------------------------------------------------------------------

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import standin_deck  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests/cases/trip_search_standin.spice"
SEARCH = ROOT / "benches/trip_search.spice"


def search(lines, standin=STANDIN):
    """Figures printed by the search around the stand-in, and ngspice's output."""
    return standin_deck.run("trip search on a stand-in", standin, lines, SEARCH)


def offsets(middle_mv, high_mv):
    return search([f".param offset_mv = {middle_mv}", f".param offset_high_mv = {high_mv}"])[0]


class KnownOffsets(unittest.TestCase):
    def check(self, middle_mv, high_mv):
        figures = offsets(middle_mv, high_mv)
        self.assertAlmostEqual(figures["offset_mv"], middle_mv, delta=0.01)
        self.assertAlmostEqual(figures["offset_high_mv"], high_mv, delta=0.01)

    def test_positive_middle_negative_high(self):
        self.check(1.5, -0.7)

    def test_negative_middle_positive_high(self):
        self.check(-2.3, 0.9)

    def test_near_end_of_span(self):
        self.check(10.4, -10.4)


class NoTrip(unittest.TestCase):
    def test_offset_beyond_span(self):
        figures = offsets(11.5, 0.2)
        self.assertEqual(figures["offset_mv"], "failed")
        self.assertEqual(figures["offset_high_mv"], "failed")

    def test_decision_stuck_low(self):
        figures, _ = search([".param stuck = 1"])
        self.assertEqual(figures["offset_mv"], "failed")


class BrokenDeck(unittest.TestCase):
    def test_missing_source(self):
        text = STANDIN.read_text().replace("Vsourcen sourcen", "* Vsourcen sourcen")
        with tempfile.TemporaryDirectory() as folder:
            standin = Path(folder) / "standin.spice"
            standin.write_text(text)
            figures, output = search([], standin)
        self.assertNotIsInstance(figures.get("offset_mv"), float)
        self.assertRegex(output.lower(), "error")


if __name__ == "__main__":
    unittest.main()
