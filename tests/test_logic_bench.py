# ----------------------------------------------------------------------------
# test_logic_bench.py    reset test against logic with unknown outputs
# ----------------------------------------------------------------------------

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "scripts/logic_bench.py"
CASES = ROOT / "tests/cases"


def reset_test(*arguments):
    """Figures, error output and exit status of the reset test alone."""
    with tempfile.TemporaryDirectory() as work:
        result = subprocess.run([sys.executable, str(RUNNER), "--only", "reset", "--work", work, *map(str, arguments)],
                                capture_output=True, text=True, check=False)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures, result.stderr, result.returncode


class ResetTest(unittest.TestCase):

    def test_logic_has_no_unknown_output(self):
        figures, errors, status = reset_test()
        self.assertEqual(status, 0, errors)
        self.assertEqual(figures["unknown_outputs"], 0, errors)
        self.assertEqual(figures["reset_checks_failed"], 0, errors)

    def test_undriven_output_is_counted(self):
        figures, errors, status = reset_test("--reset-dut", "sar_logic_tdec_undriven", CASES / "sar_logic_tdec_undriven.sv")
        self.assertEqual(status, 0, errors)
        self.assertEqual(figures["unknown_outputs"], 1)
        self.assertIn("TDEC is unknown", errors)

    def test_output_without_reset_is_counted(self):
        figures, errors, status = reset_test("--reset-dut", "sar_logic_dout_unreset", CASES / "sar_logic_dout_unreset.sv")
        self.assertEqual(status, 0, errors)
        self.assertEqual(figures["unknown_outputs"], 1)
        self.assertIn("DOUT is unknown", errors)

    def test_missing_logic_fails(self):
        figures, errors, status = reset_test("--reset-dut", "sar_logic_absent", CASES / "sar_logic_absent.sv")
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})
        self.assertIn("is missing", errors)

    def test_unknown_module_fails(self):
        figures, errors, status = reset_test("--reset-dut", "sar_logic_not_in_file", CASES / "sar_logic_tdec_undriven.sv")
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})
        self.assertIn("iverilog", errors)


if __name__ == "__main__":
    unittest.main()
