# ----------------------------------------------------------------------------
# test_array_dnl.py    known-answer tests of the array's figures and bench
# ----------------------------------------------------------------------------

import io
import os
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
import array_dnl  # noqa: E402
import array_standin  # noqa: E402
import linearity  # noqa: E402
import model_run  # noqa: E402

UNIT = 2.65
UNITS = array_dnl.unit_counts()
CX_UNITS = 1015
CASE = ROOT / "tests/cases/cdac_array_tt.log"


def log_text(caps_p=None, caps_m=None, extra_p=0.0, extra_m=0.0, couple=None):
    """Bench output for an array of the given capacitors (unit counts by
    default). Each top plate's total is that of the binary array and Cx,
    whatever the capacitors, plus extra_p or extra_m, and couple maps a net
    to its capacitance to the other side's top plate."""
    caps = {"p": caps_p or [UNIT * count for count in UNITS], "m": caps_m or [UNIT * count for count in UNITS]}
    couple = couple or {}
    totals = {"p": UNIT * (1024 + CX_UNITS) + extra_p, "m": UNIT * (1024 + CX_UNITS) + extra_m}
    lines = [f"cap_vdacp_total_ff = {totals['p']:.10e}", "cap_vdacp_m_ff = 0",
             "cap_vdacm_p_ff = 0", f"cap_vdacm_total_ff = {totals['m']:.10e}",
             f"cap_vss_p_ff = {UNIT * CX_UNITS:.10e}", f"cap_vss_m_ff = {UNIT * CX_UNITS:.10e}"]
    for side, other in (("p", "m"), ("m", "p")):
        for name, value in zip(array_dnl.CAPACITORS, caps[side]):
            net = f"{side}_{name}"
            lines += [f"cap_{net}_{side}_ff = {value:.10e}", f"cap_{net}_{other}_ff = {couple.get(net, 0.0):.10e}"]
    return "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + "\n".join(lines) + "\n"


def scaled(index, delta_units, side_caps=None):
    caps = list(side_caps or [UNIT * count for count in UNITS])
    caps[index] += delta_units * UNIT
    return caps


def figures(text):
    return array_dnl.figures(array_dnl.read_capacitances(text))


def steps(text):
    both = array_dnl.sides(array_dnl.read_capacitances(text))
    return array_dnl.dnl(array_dnl.transitions(*both["p"], *both["m"]))


C1B = array_dnl.CAPACITORS.index("c1b")


# ----------------------------------------------------------------------------
# Transitions and DNL
# ----------------------------------------------------------------------------

class TransitionTest(unittest.TestCase):

    def test_binary_array_is_ideal(self):
        result = figures(log_text())
        self.assertLess(result["dnl_lsb"], 1e-9)
        self.assertAlmostEqual(result["attenuation_p"], 1024 / (1024 + CX_UNITS), places=12)
        self.assertAlmostEqual(result["total_p_ff"], UNIT * (1024 + CX_UNITS), places=6)
        self.assertEqual(result["total_difference_ff"], 0)
        self.assertLess(result["coupling_below_bit_units"], 1e-9)

    def test_transitions_of_a_binary_array(self):
        both = array_dnl.sides(array_dnl.read_capacitances(log_text()))
        levels = array_dnl.transitions(*both["p"], *both["m"])
        self.assertEqual(len(levels), 1023)
        for code in (1, 2, 255, 256, 511, 512, 513, 768, 1023):
            self.assertAlmostEqual(levels[code - 1], code / 1024, places=12)

    def test_test_states(self):
        # 0x200 decides the MSB with everything mid; 0x201 has C8 up, the
        # rest down and CBOOST B up; 0x006 keeps C1 (UP, bit 2 set) and C0A mid.
        self.assertEqual(array_dnl.test_state(0x200), ([False] * 9, [False] * 9, False))
        self.assertEqual(array_dnl.test_state(0x201), ([False] * 8 + [True], [True] * 8 + [False], True))
        up, dn, boost = array_dnl.test_state(0x006)
        self.assertEqual((up[1], dn[1], up[0], dn[0], boost), (True, False, False, False, False))

    def test_half_unit_on_p_c1b(self):
        # C1B is on VREFT only with UP1, which codes 5 to 7 of every eight
        # hold: code 4 widens by delta and code 7 narrows, and the end points
        # move the mean step to (1022 + delta) / 1022.
        for delta in (0.5, -0.5):
            dnl = steps(log_text(caps_p=scaled(C1B, delta)))
            mean = (1022 + delta) / 1022
            self.assertAlmostEqual(dnl[4 - 1], (1 + delta) / mean - 1, places=9)
            self.assertAlmostEqual(dnl[7 - 1], (1 - delta) / mean - 1, places=9)
            self.assertAlmostEqual(dnl[5 - 1], 1 / mean - 1, places=9)
            result = figures(log_text(caps_p=scaled(C1B, delta)))
            self.assertAlmostEqual(result["dnl_lsb"], abs((1 - delta) / mean - 1), places=9)
            self.assertEqual(result["dnl_code"] % 8, 7)

    def test_total_difference_steps_code_512(self):
        # With r = total_p / total_m, code 512 is 257 - 256 r wide and the
        # mean step is (767 + 255 r) / 1022, so a heavier P plate narrows it
        # and a heavier M plate widens it.
        for extra_p, extra_m in ((5.0, 0.0), (0.0, 5.0)):
            text = log_text(extra_p=extra_p, extra_m=extra_m)
            result = figures(text)
            ratio = result["total_p_ff"] / result["total_m_ff"]
            expected = (257 - 256 * ratio) / ((767 + 255 * ratio) / 1022) - 1
            self.assertAlmostEqual(steps(text)[512 - 1], expected, places=9)
            self.assertEqual(result["dnl_code"], 512)
            self.assertAlmostEqual(result["total_difference_ff"], extra_p - extra_m, places=6)
        self.assertLess(steps(log_text(extra_p=5.0))[511], -0.2)
        self.assertGreater(steps(log_text(extra_m=5.0))[511], 0.2)

    def test_factor_of_two_shows(self):
        c5b = array_dnl.CAPACITORS.index("c5b")
        doubled = scaled(c5b, UNITS[c5b])
        self.assertGreater(figures(log_text(caps_p=doubled))["dnl_lsb"], 10)
        self.assertGreater(figures(log_text(caps_m=doubled))["dnl_lsb"], 10)

    def test_swapped_halves_show(self):
        caps = [UNIT * count for count in UNITS]
        c8a, c7b = array_dnl.CAPACITORS.index("c8a"), array_dnl.CAPACITORS.index("c7b")
        caps[c8a], caps[c7b] = caps[c7b], caps[c8a]
        self.assertGreater(figures(log_text(caps_p=caps))["dnl_lsb"], 10)
        self.assertGreater(figures(log_text(caps_m=caps))["dnl_lsb"], 10)

    def test_worst_in_both_orders(self):
        self.assertEqual(array_dnl.worst([0.1, -0.3, 0.2]), 1)
        self.assertEqual(array_dnl.worst([0.3, -0.1, -0.2]), 0)
        self.assertEqual(array_dnl.worst([-0.1, 0.2, -0.4]), 2)
        with self.assertRaises(array_dnl.MeasureError):
            array_dnl.worst([])


# ----------------------------------------------------------------------------
# Couplings
# ----------------------------------------------------------------------------

class CouplingTest(unittest.TestCase):

    def test_sum_below_each_bit(self):
        # 0.05 unit on P C7B and 0.03 on P C0B lie below C8. The 0.2 unit on
        # C8A lies below no bit.
        caps = [UNIT * count for count in UNITS]
        caps[array_dnl.CAPACITORS.index("c8a")] += 0.2 * UNIT
        caps[array_dnl.CAPACITORS.index("c7b")] += 0.05 * UNIT
        caps[array_dnl.CAPACITORS.index("c0b")] += 0.03 * UNIT
        (value, side, bit), unit = array_dnl.coupling_below_bit(array_dnl.read_capacitances(log_text(caps_p=caps)))
        self.assertAlmostEqual(unit, UNIT, places=9)
        self.assertAlmostEqual(value, 0.08, places=9)
        self.assertEqual((side, bit), ("p", 8))

    def test_unit_is_the_median(self):
        caps = [1.01 * UNIT * count for count in UNITS]
        caps[array_dnl.CAPACITORS.index("c0a")] = 0.9 * UNIT
        caps[array_dnl.CAPACITORS.index("c0b")] = 1.2 * UNIT
        _, unit = array_dnl.coupling_below_bit(array_dnl.read_capacitances(log_text(caps_p=caps, caps_m=caps)))
        self.assertAlmostEqual(unit, 1.01 * UNIT, places=9)

    def test_worse_side_in_both_orders(self):
        for worse, other in (("p", "m"), ("m", "p")):
            caps = {worse: scaled(array_dnl.CAPACITORS.index("c2b"), 0.09),
                    other: scaled(array_dnl.CAPACITORS.index("c4a"), 0.05)}
            text = log_text(caps_p=caps["p"], caps_m=caps["m"])
            (value, side, bit), _ = array_dnl.coupling_below_bit(array_dnl.read_capacitances(text))
            self.assertAlmostEqual(value, 0.09, places=9)
            self.assertEqual(side, worse)
            self.assertEqual(figures(text)["coupling_below_bit_units"], value)

    def test_cross_coupling_is_in_the_total_only(self):
        text = log_text(extra_m=0.2, couple={"p_c1a": 0.2})
        result = figures(text)
        self.assertLess(result["coupling_below_bit_units"], 1e-9)
        self.assertAlmostEqual(result["total_difference_ff"], -0.2, places=9)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

class ReadingTest(unittest.TestCase):

    def failing(self, text):
        with self.assertRaises(array_dnl.MeasureError):
            figures(text)

    def test_recorded_run(self):
        # Schematic at tt without mismatch: binary to rounding, a = 1024/2039
        result = figures(CASE.read_text())
        self.assertLess(result["dnl_lsb"], 1e-9)
        self.assertAlmostEqual(result["attenuation_p"], 1024 / 2039, places=6)
        self.assertAlmostEqual(result["unit_ff"], 2.645, places=4)

    def test_missing_line(self):
        self.failing("\n".join(line for line in log_text().splitlines() if not line.startswith("cap_m_c4b_m_ff")))

    def test_failed_measurement(self):
        self.failing(log_text().replace("cap_p_c8a_p_ff = 3", "cap_p_c8a_p_ff = failed\nx = 3"))

    def test_repeated_line(self):
        self.failing(log_text() + "cap_vss_p_ff = 2689.75\n")

    def test_garbled_number(self):
        self.failing(log_text().replace("cap_p_c2a_p_ff = 5", "cap_p_c2a_p_ff = 5.3.1e"))
        self.failing(log_text().replace("cap_vdacm_total_ff = 5", "cap_vdacm_total_ff = nan\nx = 5"))

    def test_unknown_net(self):
        self.failing(log_text() + "cap_p_c9a_p_ff = 1.0\n")

    def test_empty_log(self):
        self.failing("")

    def test_not_an_array(self):
        text = log_text().replace("cap_m_c0b_m_ff = 2.65", "cap_m_c0b_m_ff = -2.65")
        self.failing(text)

    def test_command(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "run.log"
            log.write_text(log_text(caps_p=scaled(C1B, 0.5)))
            output = io.StringIO()
            with mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}), redirect_stdout(output):
                self.assertEqual(array_dnl.main([]), 0)
            self.assertIn("dnl_lsb = 0.500244\n", output.getvalue())
            log.write_text(log_text().replace("cap_vss_m_ff", "cap_vss_x_ff"))
            with redirect_stderr(io.StringIO()) as errors:
                self.assertEqual(array_dnl.main([str(log)]), 1)
            self.assertIn("cap_vss_m_ff", errors.getvalue())
            with redirect_stderr(io.StringIO()):
                self.assertEqual(array_dnl.main([str(Path(folder) / "none.log")]), 1)
                with mock.patch.dict(os.environ, {}, clear=True):
                    self.assertEqual(array_dnl.main([]), 2)


# ----------------------------------------------------------------------------
# Against the model and through the bench
# ----------------------------------------------------------------------------

class ModelAgreementTest(unittest.TestCase):

    CHANGES = {"cap_p_c8a_ff": 340.5, "cap_m_c6b_ff": 84.0, "cap_p_c1b_ff": 3.3,
               "cap_m_boostb_ff": 679.0, "cap_p_parasitic_ff": 4.0}

    def test_noise_free_ramp(self):
        # The model's code density at 20 conversions a code resolves one
        # hit, 1/20 LSB, in each code's width.
        values, lines = {}, []
        for line in (ROOT / "model/ideal.params").read_text().splitlines():
            words = line.split()
            if words and words[0] in self.CHANGES:
                line = f"{words[0]} {self.CHANGES[words[0]]}"
            if words and not words[0].startswith("#"):
                values[words[0]] = float(line.split()[1])
            lines.append(line)
        caps = {side: [values[f"cap_{side}_{name}_ff"] for name in array_dnl.CAPACITORS] for side in "pm"}
        totals = {side: sum(caps[side]) + values[f"cap_{side}_x_ff"] + values[f"cap_{side}_parasitic_ff"]
                  for side in "pm"}
        expected = array_dnl.dnl(array_dnl.transitions(caps["p"], totals["p"], caps["m"], totals["m"]))
        self.assertGreater(max(abs(value) for value in expected), 0.45)

        vdd = 1.8
        lsb = vdd / 1024
        with tempfile.TemporaryDirectory() as folder:
            params = Path(folder) / "unequal.params"
            params.write_text("\n".join(lines) + "\n")
            levels = model_run.ramp_levels(-2 * lsb, vdd + 2 * lsb, 20 * 1028)
            codes = model_run.run(params, 1, vdd, Path(folder) / "codes.txt", Path(folder) / "sim", levels=levels)
        measured, _, hits = linearity.density(codes)
        resolution = 1.1 / hits.mean()
        for code, (model, ours) in enumerate(zip(measured, expected), start=1):
            self.assertLess(abs(model - ours), resolution, f"code {code}")
        self.assertLess(abs(max(abs(value) for value in measured) - max(abs(value) for value in expected)), resolution)


class BenchTest(unittest.TestCase):

    def test_plain_standin(self):
        # The flat stand-in with plain units and its fixed couplings, through
        # the bench deck as signoff composes it (title, cells, body).
        with tempfile.TemporaryDirectory() as folder:
            standin = Path(folder) / "cells.spice"
            standin.write_text(array_standin.netlist(plain_ff=UNIT))
            title, body = (ROOT / "benches/cdac_array.sp").read_text().split("\n", 1)
            deck = Path(folder) / "run.sp"
            deck.write_text(f"{title}\n.include cells.spice\n{body}")
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                                    timeout=300)
        self.assertEqual(result.returncode, 0, result.stderr[-2000:])
        self.assertNotIn("rror", result.stdout + result.stderr)
        capacitances = array_dnl.read_capacitances(result.stdout)
        couplings = {(first, second): value for first, second, value in array_standin.COUPLINGS}
        self.assertAlmostEqual(capacitances[("p_c3a", "p")], 4 * UNIT + couplings[("p_c3a", "vdacp")], places=6)
        self.assertAlmostEqual(capacitances[("m_c8b", "p")], couplings[("m_c8b", "vdacp")], places=6)
        self.assertAlmostEqual(capacitances[("vdacp", "m")], couplings[("vdacp", "vdacm")], places=6)
        self.assertAlmostEqual(capacitances[("vss", "m")], CX_UNITS * UNIT + couplings[("vdacm", "VSS")], places=6)
        self.assertAlmostEqual(capacitances[("p_c8a", "p")], 128 * UNIT, places=6)
        result = array_dnl.figures(capacitances)
        self.assertAlmostEqual(result["coupling_below_bit_units"], 0.10 / UNIT, places=6)
        self.assertAlmostEqual(result["total_difference_ff"], -0.85, places=6)
        self.assertAlmostEqual(result["total_p_ff"], 2039 * UNIT + 40.8, places=6)


if __name__ == "__main__":
    unittest.main()
