# ----------------------------------------------------------------------------
# test_offset_search.py    offset searches of the testmode bench
# ----------------------------------------------------------------------------

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import standin_deck  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests/cases/offset_search_standin.spice"
SEARCH = ROOT / "benches/offset_search.spice"
LSB = 1.8 / 1024


def search(lines, standin=STANDIN):
    """Figures printed by the search around the stand-in, and ngspice's output."""
    return standin_deck.run("offset search on a stand-in", standin, lines, SEARCH)


def offsets(cdac_lsb, comparator_mv, tcode=512):
    return search([f".param cdac_lsb = {cdac_lsb}", f".param comparator_mv = {comparator_mv}",
                   f".param tcode = {tcode}"])[0]


class KnownOffsets(unittest.TestCase):
    def check(self, cdac_lsb, comparator_mv, tcode=512):
        figures = offsets(cdac_lsb, comparator_mv, tcode)
        direct = comparator_mv * 1e-3 / 0.5 / LSB
        self.assertAlmostEqual(figures["offset_direct_mv"], comparator_mv, delta=0.02)
        self.assertAlmostEqual(figures["offset_direct_lsb"], direct, delta=0.05)
        self.assertAlmostEqual(figures["offset_tm_lsb"], cdac_lsb + direct, delta=0.05)
        self.assertAlmostEqual(figures["offset_diff_lsb"], abs(cdac_lsb), delta=0.05)

    def test_positive_comparator_negative_array(self):
        self.check(-0.9, 1.5)

    def test_negative_comparator_positive_array(self):
        self.check(2.3, -0.8)

    def test_same_offsets_give_no_difference(self):
        self.check(0.0, -2.0)

    def test_level_error_at_other_codes(self):
        self.check(1.7, 1.1, tcode=768)
        self.check(-1.2, -0.6, tcode=193)

    def test_search_follows_the_code(self):
        # An array level 256 LSB off the code must clip the search, not pass.
        figures = offsets(256, 0.0, tcode=768)
        self.assertNotIn("offset_diff_lsb", figures)


class Clipped(unittest.TestCase):
    def test_test_mode_search_clipped(self):
        figures = offsets(40, 0.3)
        self.assertAlmostEqual(figures["offset_direct_lsb"], 0.3e-3 / 0.5 / LSB, delta=0.05)
        self.assertNotIn("offset_diff_lsb", figures)

    def test_direct_search_clipped(self):
        figures = offsets(-34.1, 30)
        self.assertAlmostEqual(figures["offset_tm_lsb"], -34.1 + 30e-3 / 0.5 / LSB, delta=0.05)
        self.assertNotIn("offset_diff_lsb", figures)

    def test_decision_stuck_low(self):
        figures, _ = search([".param stuck = 1"])
        self.assertNotIn("offset_diff_lsb", figures)


class BrokenDeck(unittest.TestCase):
    def test_missing_clock(self):
        text = STANDIN.read_text().replace("VCLK ex_clk", "* VCLK ex_clk")
        with tempfile.TemporaryDirectory() as folder:
            standin = Path(folder) / "standin.spice"
            standin.write_text(text)
            figures, output = search([], standin)
        self.assertNotIn("offset_diff_lsb", figures)
        self.assertRegex(output.lower(), "error")


if __name__ == "__main__":
    unittest.main()
