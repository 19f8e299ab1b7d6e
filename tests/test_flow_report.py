# ----------------------------------------------------------------------------
# test_flow_report.py    known-answer tests of the flow figures
# ----------------------------------------------------------------------------

import io
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_report  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------------
# Typed run
# ----------------------------------------------------------------------------

class Run:
    """A run folder laid out as flow/run.sh leaves it, from the typed excerpts."""

    def __init__(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)
        layout = {
            "timing/slow.rpt": "flow_slow.rpt",
            "timing/fast.rpt": "flow_fast.rpt",
            "timing/typical.rpt": "flow_typical.rpt",
            f"{flow_report.LOGS}/5_2_route.log": "flow_route.log",
            f"{flow_report.LOGS}/6_report.log": "flow_final.log",
        }
        for target, case in layout.items():
            (self.path / target).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / case, self.path / target)
        (self.path / flow_report.STAGES).mkdir(parents=True)
        (self.path / flow_report.STAGES / "6_final.odb").write_bytes(b"routed")

    def edit(self, target, old, new):
        path = self.path / target
        text = path.read_text()
        if old not in text:
            raise AssertionError(f"{old!r} is not in {target}")
        path.write_text(text.replace(old, new))

    def close(self):
        self.folder.cleanup()


class RunTest(unittest.TestCase):

    def setUp(self):
        self.run = Run()
        self.addCleanup(self.run.close)

    def figures(self):
        return flow_report.figures(self.run.path)[0]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

class KnownAnswer(RunTest):

    def test_slacks(self):
        values = self.figures()
        self.assertEqual(values["setup_slack_slow_ns"], -1.25)
        self.assertEqual(values["hold_slack_slow_ns"], 0.40)
        self.assertEqual(values["setup_slack_fast_ns"], 0.80)
        self.assertEqual(values["hold_slack_fast_ns"], 0.15)

    def test_derate_of_five_percent(self):
        self.assertAlmostEqual(self.figures()["derate_pct"], 5.0, places=6)

    def test_derate_of_ten_percent(self):
        for pin, plain in (("clkbuf_0_valid/X", 0.2), ("end_toggle$_DFFE_PN0P_/Q", 0.3)):
            self.run.edit("timing/fast.rpt", f"   {plain * 1.05:.6f}", f"   {plain * 1.10:.6f}")
            self.run.edit("timing/fast.rpt", f"   {plain * 0.95:.6f}", f"   {plain * 0.90:.6f}")
        self.assertAlmostEqual(flow_report.derate_pct(flow_report.sections((self.run.path / "timing/fast.rpt").read_text())), 10.0, places=6)
        self.assertAlmostEqual(self.figures()["derate_pct"], 5.0, places=6)

    def test_capture_clock_left_out(self):
        # The hold path's capture clock carries the late derate.
        found = flow_report.sections((CASES / "flow_slow.rpt").read_text())
        ratio = flow_report.derate_ratio(found["early derated"], found["early plain"])
        self.assertAlmostEqual(ratio, 0.95, places=9)

    def test_route_violations(self):
        self.assertEqual(self.figures()["route_violations"], 4 + 2)

    def test_power_and_its_activity(self):
        values, _, activity = flow_report.figures(self.run.path)
        self.assertAlmostEqual(values["logic_power_uw"], 89.9018, places=4)
        self.assertIn("VALID 20 MHz mean", activity)

    def test_logic_delay(self):
        values, port, _ = flow_report.figures(self.run.path)
        self.assertEqual(port, "dn[3]")
        self.assertEqual(values["logic_delay_slow_ns"], 3.2555)

    def test_area_and_cells(self):
        values = self.figures()
        self.assertEqual(values["design_area_um2"], 4040)
        self.assertEqual(values["cells"], 935 - 491 - 77)

    def test_printed_lines(self):
        out = io.StringIO()
        with redirect_stdout(out):
            self.assertEqual(flow_report.main([str(self.run.path)]), 0)
        lines = out.getvalue().splitlines()
        self.assertIn("setup_slack_slow_ns = -1.2500", lines)
        self.assertIn("derate_pct = 5.0000", lines)
        self.assertIn("route_violations = 6", lines)
        self.assertTrue(any(line.startswith("logic_power_uw assumes EX_CLK 2 MHz") for line in lines))

    def test_bridge(self):
        target = self.run.path / "logic_delay.spice"
        with redirect_stdout(io.StringIO()):
            self.assertEqual(flow_report.main([str(self.run.path), "--bridge", str(target)]), 0)
        text = target.read_text()
        self.assertIn("Generated by scripts/flow_report.py", text)
        self.assertIn(".param logic_delay   = 3.256n", text)
        self.assertIn(".param request_delay = 0.812n", text)

    def test_request_delay(self):
        self.assertEqual(self.figures()["request_delay_slow_ns"], 0.8125)

    def test_request_delay_missing_or_doubled(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.request_delay("up[3] (output)   3.0000    2.3000    0.7000 (MET)")
        row = "clkc_req (output)   3.0000    0.8125    2.1875 (MET)\n"
        with self.assertRaises(flow_report.ReportError):
            flow_report.request_delay(row + row)
        with self.assertRaises(flow_report.ReportError):
            flow_report.request_delay("clkc_req (output)   3.0000    fast    2.1875 (MET)")


# ----------------------------------------------------------------------------
# Worst picked in either order
# ----------------------------------------------------------------------------

class Order(RunTest):

    def test_logic_delay_worst_last(self):
        text = (CASES / "flow_slow.rpt").read_text()
        logic = flow_report.sections(text)["logic delay"]
        head, rows = logic.split("------------------------------------------------------------------\n")
        reordered = head + "-" * 66 + "\n" + "\n".join(reversed(rows.strip().splitlines()))
        self.assertEqual(flow_report.logic_delay(reordered), ("dn[3]", 3.2555))
        self.assertEqual(flow_report.logic_delay(logic), ("dn[3]", 3.2555))

    def test_logic_delay_worst_of_two_rows_for_one_port(self):
        self.run.edit("timing/slow.rpt", "up[6] (output)                          3.0000    2.7400",
                      "up[6] (output)                          3.0000    2.7400    0.2600 (MET)\n"
                      "up[6] (output)                          3.0000    3.5000")
        values, port, _ = flow_report.figures(self.run.path)
        self.assertEqual((port, values["logic_delay_slow_ns"]), ("up[6]", 3.5))

    def test_derate_smaller_late(self):
        self.run.edit("timing/fast.rpt", "   0.315000    0.525000 v", "   0.306000    0.525000 v")
        found = flow_report.sections((self.run.path / "timing/fast.rpt").read_text())
        self.assertAlmostEqual(flow_report.derate_pct(found), 100 * (0.516 / 0.5 - 1), places=6)

    def test_derate_smaller_early(self):
        self.run.edit("timing/fast.rpt", "   0.285000    0.475000 ^", "   0.294000    0.475000 ^")
        found = flow_report.sections((self.run.path / "timing/fast.rpt").read_text())
        self.assertAlmostEqual(flow_report.derate_pct(found), 100 * (1 - 0.484 / 0.5), places=6)


# ----------------------------------------------------------------------------
# Missing or garbled reports
# ----------------------------------------------------------------------------

class Broken(RunTest):

    def assertFails(self):
        with self.assertRaises(flow_report.ReportError):
            self.figures()
        with redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()):
            self.assertEqual(flow_report.main([str(self.run.path)]), 1)

    def test_missing_run(self):
        (self.run.path / "timing/fast.rpt").unlink()
        self.assertFails()

    def test_missing_section(self):
        self.run.edit("timing/slow.rpt", "=== antenna", "=== antennas")
        self.assertFails()

    def test_garbled_slack(self):
        self.run.edit("timing/fast.rpt", "worst slack min 0.1500", "worst slack min 0.15O0")
        self.assertFails()

    def test_missing_output(self):
        self.run.edit("timing/slow.rpt", "boost (output)", "boost (input)")
        self.assertFails()

    def test_garbled_delay(self):
        self.run.edit("timing/slow.rpt", "3.0000    2.4000", "3.0000    2.4.00")
        self.assertFails()

    def test_paths_differ(self):
        self.run.edit("timing/slow.rpt", "_377_/Y (sky130_fd_sc_hd__nand2b_1)\n   0.000000    1.900000",
                      "_378_/Y (sky130_fd_sc_hd__nand2b_1)\n   0.000000    1.900000")
        self.assertFails()

    def test_route_unfinished(self):
        self.run.edit(f"{flow_report.LOGS}/5_2_route.log", "Total wire length = 8256 um.", "")
        self.assertFails()

    def test_route_without_count(self):
        (self.run.path / flow_report.LOGS / "5_2_route.log").write_text("Total wire length = 8256 um.\n")
        self.assertFails()

    def test_power_without_total(self):
        self.run.edit("timing/typical.rpt", "Total                7.2", "Sum                  7.2")
        self.assertFails()

    def test_power_without_activity(self):
        self.run.edit("timing/typical.rpt", "=== activity", "activity")
        self.assertFails()


if __name__ == "__main__":
    unittest.main()
