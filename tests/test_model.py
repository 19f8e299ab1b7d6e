# ----------------------------------------------------------------------------
# test_model.py    known-answer tests of the model, its runner and its fit
# ----------------------------------------------------------------------------

import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_fit  # noqa: E402
import model_linearity  # noqa: E402
import model_run  # noqa: E402
import ramp  # noqa: E402

IDEAL = ROOT / "model/ideal.params"
VDD = 1.8
LSB = VDD / 1024


def ideal_code(vin):
    return min(max(math.floor(1024 * vin / VDD), 0), 1023)


def edited(changes, drop=()):
    """The ideal parameter set with some values changed or lines dropped."""
    lines = []
    for line in IDEAL.read_text().splitlines():
        words = line.split()
        if words and words[0] in drop:
            continue
        if words and words[0] in changes:
            line = f"{words[0]} {changes[words[0]]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def reference_code(vin, parasitic_p=0.0, parasitic_m=0.0, unit=2.65, vdd=VDD):
    """Charge-redistribution SAR with binary halves, written apart from the model.

    Levels in units of VDD per side after sampling: CBOOST A high, each half
    pair of C8..C1 at mid (one half high), C0A and C0B low. The M side
    sampled the same levels with C0A high."""
    array = 1024 * unit
    total_p = array + 1024 * unit + parasitic_p
    total_m = array + 1024 * unit + parasitic_m
    high_p = 256 + 255
    high_m = 256 + 255
    sampled_m = high_m + 1
    boost = False
    code = 0
    for position in range(9, -1, -1):
        vdacp = (unit * high_p * vdd - array * vin + (256 * unit * vdd if boost else 0.0)) / total_p
        vdacm = (unit * (high_m - sampled_m) * vdd + (256 * unit * vdd if boost else 0.0)) / total_m
        decision = vdacm > vdacp
        code |= decision << position
        if position == 0:
            break
        half = (1 << (position - 1)) // 2 if position > 1 else 1
        if decision:
            high_p += half if position > 1 else 1
            high_m -= half if position > 1 else 0
        else:
            high_p -= half if position > 1 else 0
            high_m += half if position > 1 else 1
        if position == 9 and decision:
            boost = True
    return code


class ModelTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def convert(self, levels, params_text=None, vdd=VDD):
        params = IDEAL
        if params_text is not None:
            params = self.work / "test.params"
            params.write_text(params_text)
        return model_run.run(params, 1, vdd, self.work / "codes.txt", self.work, levels=levels)

    def test_ideal_codes(self):
        levels = [(k + fraction) * LSB for k in (0, 1, 3, 255, 256, 511, 512, 700, 1022, 1023)
                  for fraction in (0.1, 0.5, 0.9)]
        self.assertEqual(self.convert(levels), [ideal_code(level) for level in levels])

    def test_ends_clip(self):
        self.assertEqual(self.convert([-0.05, VDD + 0.05]), [0, 1023])

    def test_comparator_offset_moves_transitions_up(self):
        # 0.6 LSB at the comparator input, where one LSB is VDD/2048 when a = 0.5
        offset_mv = 1000 * 0.6 * VDD / 2048
        text = edited({"offset_mid_mv": offset_mv, "offset_high_mv": offset_mv})
        codes = self.convert([(300 + 0.35) * LSB, (300 + 0.8) * LSB, (700 + 0.35) * LSB, (700 + 0.8) * LSB], text)
        self.assertEqual(codes, [299, 300, 699, 700])

    def test_parasitics_against_charge_equations(self):
        # Equal parasitics only scale both plates. A P-side parasitic alone
        # changes the P gain, and CBOOST then lifts VDACP less than VDACM.
        levels = [(k + 0.5) * LSB for k in (3, 200, 511, 512, 600, 1020)]
        self.assertEqual(self.convert(levels, edited({"cap_p_parasitic_ff": 30.0, "cap_m_parasitic_ff": 30.0})),
                         [ideal_code(level) for level in levels])
        codes = self.convert(levels, edited({"cap_p_parasitic_ff": 20.0}))
        self.assertEqual(codes, [reference_code(level, parasitic_p=20.0) for level in levels])
        self.assertNotEqual(codes, [ideal_code(level) for level in levels])

    def test_missing_parameter_is_fatal(self):
        with self.assertRaises(model_run.RunError):
            self.convert([0.9], edited({}, drop=("offset_high_mv",)))

    def test_garbled_parameter_is_fatal(self):
        with self.assertRaises(model_run.RunError):
            self.convert([0.9], edited({"offset_mid_mv": "zero"}))

    def test_missing_file(self):
        with self.assertRaises(model_run.RunError):
            model_run.run(self.work / "none.params", 1, VDD, self.work / "codes.txt", self.work, levels=[0.9])


class RunnerTest(unittest.TestCase):

    def test_ramp_levels(self):
        self.assertEqual(model_run.ramp_levels(0.0, 1.0, 5), [0.0, 0.25, 0.5, 0.75, 1.0])
        with self.assertRaises(model_run.RunError):
            model_run.ramp_levels(0.0, 1.0, 1)

    def test_sine_amplitude(self):
        arguments, points = model_run.sine_arguments(1.62, 1987, 4096, -6.0206)
        self.assertEqual(points, 4096)
        amplitude = float(next(word for word in arguments if word.startswith("+amplitude=")).split("=")[1])
        self.assertAlmostEqual(amplitude, 0.405, places=4)

    def test_sine_must_be_coherent(self):
        for cycles in (2048, 1986, 0):
            with self.assertRaises(model_run.RunError):
                model_run.sine_arguments(1.62, cycles, 4096, -0.5)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def capacitors(unit=3.0, scale=None):
    values = {}
    counts = model_fit.unit_counts()
    for name, count in counts.items():
        values[name] = unit * count * (scale or {}).get(name, 1.0)
    return values


class FitTest(unittest.TestCase):

    def test_read_figures(self):
        text = "noise_lsb_mid = 1.25e-01\nfoo = failed\ncapacitor pc8a 338.56\n  x=2\nbar = -3\n"
        figures, caps = model_fit.read_figures(text)
        self.assertEqual(figures, {"noise_lsb_mid": 0.125, "x": 2.0, "bar": -3.0})
        self.assertEqual(caps, {"pc8a": 338.56})

    def test_parasitic_from_steps(self):
        values = capacitors()
        vdd = 1.62
        drawn = 3.0 * (1024 + 1015)
        total_p, total_m = drawn + 100.0, drawn + 80.0
        figures = {"step_p_boost_v": vdd * values["pboostb"] / total_p,
                   "step_m_boost_v": vdd * values["mboostb"] / total_m}
        parameters, totals = model_fit.capacitor_parameters(values, values, figures, vdd)
        self.assertAlmostEqual(parameters["cap_p_parasitic_ff"], 100.0, places=6)
        self.assertAlmostEqual(parameters["cap_m_parasitic_ff"], 80.0, places=6)
        self.assertAlmostEqual(parameters["cap_p_x_ff"], 3045.0)
        self.assertAlmostEqual(totals["m"], total_m, places=6)

    def test_instance_capacitors_with_nominal_parasitic(self):
        nominal = capacitors()
        instance = capacitors(unit=3.0, scale={"pc8a": 1.02, "mboostb": 0.97, "xm": 1.01})
        vdd = 1.8
        drawn = 3.0 * (1024 + 1015)
        figures = {"step_p_boost_v": vdd * nominal["pboostb"] / (drawn + 90.0),
                   "step_m_boost_v": vdd * nominal["mboostb"] / (drawn + 70.0)}
        parameters, totals = model_fit.capacitor_parameters(instance, nominal, figures, vdd)
        self.assertAlmostEqual(parameters["cap_p_c8a_ff"], 3.0 * 128 * 1.02)
        self.assertAlmostEqual(parameters["cap_m_boostb_ff"], 3.0 * 256 * 0.97)
        self.assertAlmostEqual(parameters["cap_p_parasitic_ff"], 90.0, places=6)
        self.assertAlmostEqual(parameters["cap_m_parasitic_ff"], 70.0, places=6)
        self.assertAlmostEqual(totals["p"], drawn + 3.0 * 128 * 0.02 + 90.0, places=6)
        self.assertAlmostEqual(totals["m"], drawn - 3.0 * 256 * 0.03 + 3.0 * 1015 * 0.01 + 70.0, places=6)

        # the instance and the nominal array swapped give other figures
        swapped, _ = model_fit.capacitor_parameters(nominal, instance, figures, vdd)
        self.assertNotAlmostEqual(swapped["cap_m_parasitic_ff"], 70.0, places=1)
        self.assertAlmostEqual(swapped["cap_p_c8a_ff"], 3.0 * 128)

    def test_coupling_added_after_the_count_check(self):
        # A coupling of a seventh of a unit on every bottom plate would put
        # Cx outside the count check's 10 % if it were checked after it.
        unit = 2.0
        coupling = {name: 0.3 * count for name, count in model_fit.unit_counts().items() if not name.startswith("x")}
        values = capacitors(unit=unit)
        vdd = 1.98
        drawn = unit * (1024 + 1015) + 0.3 * 1024
        figures = {"step_p_boost_v": vdd * (values["pboostb"] + 0.3 * 256) / (drawn + 60.0),
                   "step_m_boost_v": vdd * (values["mboostb"] + 0.3 * 256) / (drawn + 50.0)}
        parameters, totals = model_fit.capacitor_parameters(values, values, figures, vdd, coupling=coupling)
        self.assertAlmostEqual(parameters["cap_p_c8a_ff"], 2.3 * 128)
        self.assertAlmostEqual(parameters["cap_m_c0b_ff"], 2.3)
        self.assertAlmostEqual(parameters["cap_p_x_ff"], 2.0 * 1015)
        self.assertAlmostEqual(parameters["cap_p_parasitic_ff"], 60.0, places=6)
        self.assertAlmostEqual(totals["m"], drawn + 50.0, places=6)
        with self.assertRaises(model_fit.FitError):
            model_fit.capacitor_parameters({**values, "pc8a": 2.3 * 128 * 1.2}, values, figures, vdd, coupling=coupling)

    def test_step_of_wrong_sign(self):
        figures = {"step_p_boost_v": 0.2, "step_m_boost_v": -0.2}
        with self.assertRaises(model_fit.FitError):
            model_fit.capacitor_parameters(capacitors(), capacitors(), figures, 1.62)

    def test_capacitor_off_its_count(self):
        figures = {"step_p_boost_v": 0.2, "step_m_boost_v": 0.2}
        for instance, nominal in ((capacitors(scale={"xp": 1 / 1015}), capacitors()),
                                  (capacitors(), capacitors(scale={"xp": 1 / 1015}))):
            with self.assertRaises(model_fit.FitError):
                model_fit.capacitor_parameters(instance, nominal, figures, 1.62)
        values = capacitors()
        del values["mc0b"]
        with self.assertRaises(model_fit.FitError):
            model_fit.capacitor_parameters(values, capacitors(), figures, 1.62)
        with self.assertRaises(model_fit.FitError):
            model_fit.capacitor_parameters(capacitors(), values, figures, 1.62)
        with self.assertRaises(model_fit.FitError):
            model_fit.capacitor_parameters(capacitors(), capacitors(), {"step_p_boost_v": 0.2}, 1.62)

    def test_fit_core_expands_as_the_whole_circuit(self):
        names = model_fit.instances(model_fit.ROOT / "benches/fit_core.sp")
        self.assertEqual(names, ["xcb", "xrb", "xcore"])
        model_fit.check_expansion(model_fit.ROOT / "benches/fit_core.sp",
                                  [model_fit.ROOT / "benches/ramp.sp", model_fit.ROOT / "benches/testmode.sp"])

    def test_expansion_order_is_checked(self):
        with tempfile.TemporaryDirectory() as folder:
            core = Path(folder) / "core.spice"
            core.write_text(".subckt core a b\nX1 a b cell\n.ends core\nXA n1 n2 core\nXB n2 n3 core\n")
            same = Path(folder) / "same.sp"
            same.write_text("same\n.include core.spice\nV1 n1 0 1\n.end\n")
            extra = Path(folder) / "extra.sp"
            extra.write_text("extra\nXP n1 n4 core\n.include core.spice\n.end\n")
            swapped = Path(folder) / "swapped.sp"
            swapped.write_text("swapped\nXB n2 n3 core\nXA n1 n2 core\n.subckt core a b\nX1 a b cell\n.ends\n.end\n")
            self.assertEqual(model_fit.instances(same), ["xa", "xb"])
            model_fit.check_expansion(same, [same])
            for other in (extra, swapped):
                with self.assertRaises(model_fit.FitError):
                    model_fit.check_expansion(same, [other])
                with self.assertRaises(model_fit.FitError):
                    model_fit.check_expansion(other, [same])
            with self.assertRaises(FileNotFoundError):
                model_fit.instances(Path(folder) / "missing.sp")

    def test_mismatch_switch_of_the_header(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text("* tt sample 1\n.param MC_MM_SWITCH=1\n.lib x tt\n")
            self.assertTrue(model_fit.mismatch_drawn(header))
            header.write_text("* tt\n.param mc_mm_switch = 0\n")
            self.assertFalse(model_fit.mismatch_drawn(header))
            for text in ("* no switch\n", ".param MC_MM_SWITCH=1\n.param MC_MM_SWITCH=0\n",
                         ".param MC_MM_SWITCH=yes\n"):
                header.write_text(text)
                with self.assertRaises(model_fit.FitError):
                    model_fit.mismatch_drawn(header)
            with self.assertRaises(model_fit.FitError):
                model_fit.mismatch_drawn(Path(folder) / "missing.spice")

    def test_adc_timing_drops_dac_and_buffer(self):
        core = "\n".join([".subckt adc_core a b", "+ c", "XVCM ibias vcmt VDD VSS vcm_buffer",
                          "XDAC vin vdacp", "+ up8 up7", "+ VSS cdac", "XSB sample VSS x buf",
                          "+ more", "XCMP vdacm vdacp clk comparator", ".ends adc_core"])
        text = model_fit.adc_timing_netlist(core)
        self.assertIn(".subckt adc_timing a b", text)
        self.assertIn("+ vdacp vdacm", text)
        self.assertNotIn("XVCM", text)
        self.assertNotIn("XDAC", text)
        self.assertNotIn("up8", text)
        self.assertIn("XSB sample VSS x buf\n+ more", text)
        with self.assertRaises(model_fit.FitError):
            model_fit.adc_timing_netlist(core.replace("XCMP", "XCMQ"))

    def test_logic_delay(self):
        with tempfile.TemporaryDirectory() as folder:
            bench = Path(folder) / "bench.spice"
            (Path(folder) / "delay.spice").write_text(".param logic_delay = 4.5n\n")
            bench.write_text(".include delay.spice\n.model sar d_cosim simulation=\"x\" delay={logic_delay}\n")
            self.assertAlmostEqual(model_fit.logic_delay_ns(bench), 4.5)
            bench.write_text(".model sar d_cosim simulation=\"x\" delay=3n\n")
            self.assertAlmostEqual(model_fit.logic_delay_ns(bench), 3.0)
            bench.write_text(".model sar d_cosim simulation=\"x\" delay={other}\n")
            with self.assertRaises(model_fit.FitError):
                model_fit.logic_delay_ns(bench)

    def test_compose_puts_overrides_last(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "deck.sp"
            (Path(folder) / "part.spice").write_text(".param vin_frac = 0.5\nR1 a 0 1k\n")
            deck.write_text("title line\n.include part.spice\n.include local.spice\n.end\n")
            text = model_fit.compose(deck, "H", "N", local=("local.spice",), overrides={"vin_frac": 0.25})
        lines = text.splitlines()
        self.assertEqual(lines[:3], ["title line", ".include H", ".include N"])
        self.assertLess(lines.index(".param vin_frac = 0.5"), lines.index(".param vin_frac=0.25"))
        self.assertIn(".include local.spice", lines)
        self.assertEqual(lines[-1], ".end")

    def test_ngspice_errors(self):
        self.assertEqual(model_fit.ngspice_errors("Note: fine\nWarning: A2\n"), [])
        self.assertEqual(len(model_fit.ngspice_errors("Error: no such vector\nFatal: Dsub\n")), 2)

    def test_params_text_needs_every_parameter(self):
        parameters = {name: 1.0 for name in model_fit.ORDER}
        sources = {name: "bench" for name in model_fit.ORDER}
        text = model_fit.params_text(parameters, sources, {}, "tt")
        self.assertEqual(len([line for line in text.splitlines() if line and not line.startswith("#")]),
                         len(model_fit.ORDER))
        del parameters["reset_ns"]
        with self.assertRaises(model_fit.FitError):
            model_fit.params_text(parameters, sources, {}, "tt")

    def test_fit_needs_signoff_environment(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": ""}, clear=False), redirect_stderr(io.StringIO()):
            self.assertEqual(model_fit.main(["--params", "/dev/null"]), 1)
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaises(model_fit.FitError):
                model_fit.check_spice_init()

    def test_commands_fail_without_signoff(self):
        with mock.patch.dict(os.environ, {}, clear=True), redirect_stderr(io.StringIO()):
            self.assertEqual(ramp.main(), 1)
            self.assertEqual(model_linearity.main(), 1)

    def test_linearity_ramp_is_slow_enough(self):
        # 18 conversions per LSB over 1028 LSB, end points included
        self.assertEqual(model_linearity.ramp_points(), 18721)
        self.assertGreaterEqual((model_linearity.ramp_points() - 1) / (1024 + 2 * model_linearity.OVERRANGE_LSB), 16)


if __name__ == "__main__":
    unittest.main()
