# ----------------------------------------------------------------------------
# test_array_capacitors.py    capacitor reads of the drawn CDAC array
# ----------------------------------------------------------------------------

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_fit  # noqa: E402

NAMES = model_fit.CAPACITORS


def array_text(extra=(), skip=None, units=2):
    """A flat cdac_array of a few units a net, as Magic writes it."""
    ports = ["vdacp", "vdacm"] + [f"{side}_{name}" for side in "pm" for name in NAMES] + ["VSS"]
    lines = [".subckt cdac_array " + " ".join(ports[:10]), "+ " + " ".join(ports[10:])]
    count = 0
    for side, top in (("p", "vdacp"), ("m", "vdacm")):
        for bottom in [f"{side}_{name}" for name in NAMES] + ["VSS"]:
            if bottom == skip:
                continue
            for _ in range(units):
                lines.append(f"X{count} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w=1 l=1")
                count += 1
    lines.append(f"X{count} VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1")
    lines += list(extra)
    lines.append(".ends")
    return "\n".join(["* stand-in", ".subckt other a b", "X0 a b sky130_fd_pr__cap_mim_m3_1 w=1 l=1", ".ends",
                      *lines]) + "\n"


class ArrayCapacitorTest(unittest.TestCase):

    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cells.spice"
            path.write_text(text)
            return model_fit.array_capacitors(path)

    def test_units_and_couplings(self):
        units, coupling, cross = self.read(array_text(extra=[
            "Cw0 p_c8a vdacp 1e-16", "Cw1 vdacp p_c8a 0.2f", "Cw2 vdacm m_c1b 3e-17",
            "Cw3 vdacp VSS 5e-15", "Cw4 vdacm p_c7b 4e-17", "Cw5 p_c7b p_c7a 9e-15"]))
        self.assertEqual(len(units), 42)
        self.assertEqual(units["pc8a"], ["x4", "x5"])
        self.assertEqual(units["xm"], ["x82", "x83"])
        self.assertAlmostEqual(coupling["pc8a"], 0.3)
        self.assertAlmostEqual(coupling["mc1b"], 0.03)
        self.assertAlmostEqual(coupling["xp"], 0.0)
        self.assertAlmostEqual(coupling["pc7b"], 0.0)
        self.assertAlmostEqual(cross, 0.04)

    def test_reads_sum_every_unit(self):
        units, _, _ = self.read(array_text(units=3))
        lines = model_fit.capacitor_reads(units, "xcore.xdac.xarray")
        block = "\n".join(lines)
        self.assertEqual(block.count("[capacitance]"), 3 * 42)
        self.assertIn("let total = total + @c.xcore.xdac.xarray.x0.c1[capacitance]", block)
        self.assertIn("let femtofarad = total * 1e15", block)
        self.assertEqual(block.count('echo "capacitor '), 42)

    def test_missing_net_fails(self):
        with self.assertRaises(model_fit.FitError):
            self.read(array_text(skip="m_c0b"))

    def test_unit_on_foreign_net_fails(self):
        with self.assertRaises(model_fit.FitError):
            self.read(array_text(extra=["X900 vdacp m_c8a sky130_fd_pr__cap_mim_m3_1 w=1 l=1"]))

    def test_garbled_value_fails(self):
        with self.assertRaises(model_fit.FitError):
            self.read(array_text(extra=["Cw0 p_c8a vdacp 1.2q"]))

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(model_fit.FitError):
            self.read(".subckt other a b\n.ends\n")
        with self.assertRaises(model_fit.FitError):
            model_fit.array_capacitors(Path("/nonexistent/cells.spice"))


if __name__ == "__main__":
    unittest.main()
