# ----------------------------------------------------------------------------
# test_linearity.py    known-answer tests of DNL, INL and ENOB
# ----------------------------------------------------------------------------

import io
import math
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import linearity  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LENGTH = 4096
CYCLES = 1987
MINUS_HALF_DB = 512 * 10 ** (-0.5 / 20)


# ----------------------------------------------------------------------------
# Synthetic converters
# ----------------------------------------------------------------------------

def ideal_transitions():
    """Transition k (code k - 1 to k) at k LSB, for k = 1 to 1023."""
    return np.arange(1, 1024, dtype=float)


def ramp_codes(transitions, step=1 / 64):
    """A ramp from 2 LSB below zero to 2 LSB above full scale."""
    inputs = np.arange(-2.0, 1026.0, step)
    return np.searchsorted(transitions, inputs, side="right")


def sine_codes(amplitude, cycles=CYCLES, noise=0.0, harmonic=None, seed=7):
    """An ideal quantiser (code floor(x), mid-scale 512) on a coherent sine.

    harmonic: (order, amplitude in LSB) added before quantisation."""
    phase = 2 * np.pi * cycles * np.arange(LENGTH) / LENGTH
    inputs = 512.0 + amplitude * np.sin(phase + 0.3)
    if harmonic:
        order, level = harmonic
        inputs += level * np.sin(order * phase + 1.1)
    if noise:
        inputs += np.random.default_rng(seed).normal(0.0, noise, LENGTH)
    return np.clip(np.floor(inputs), 0, 1023).astype(int)


# ----------------------------------------------------------------------------
# Running the command
# ----------------------------------------------------------------------------

class Command(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, codes, name="codes.txt"):
        path = self.path / name
        path.write_text("".join(f"{int(code)}\n" for code in codes))
        return path

    def run_main(self, arguments):
        output, errors = io.StringIO(), io.StringIO()
        with redirect_stdout(output), redirect_stderr(errors):
            status = linearity.main([str(word) for word in arguments])
        figures = {}
        for line in output.getvalue().splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return status, figures, errors.getvalue()

    def figures(self, arguments):
        status, figures, errors = self.run_main(arguments)
        self.assertEqual(status, 0, errors)
        return figures

    def fails(self, arguments, message):
        status, figures, errors = self.run_main(arguments)
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})
        self.assertIn(message, errors)


# ----------------------------------------------------------------------------
# Code density
# ----------------------------------------------------------------------------

class Density(Command):

    def record(self, transitions, step=1 / 64):
        codes = self.write(ramp_codes(transitions, step))
        table = self.path / "density.txt"
        figures = self.figures(["density", codes, "--record", table])
        rows = np.loadtxt(table)
        np.testing.assert_array_equal(rows[:, 0], np.arange(1, 1023))
        return figures, rows[:, 1], rows[:, 2]

    def test_ideal_ramp(self):
        figures, dnl, inl = self.record(ideal_transitions())
        self.assertLess(figures["dnl_lsb"], 1e-9)
        self.assertLess(figures["inl_lsb"], 1e-9)
        self.assertEqual(len(dnl), 1022)

    def test_one_code_twice_as_wide(self):
        transitions = ideal_transitions()
        transitions[300] += 1.0
        figures, dnl, inl = self.record(transitions)
        self.assertAlmostEqual(dnl[300 - 1], 1.0, places=9)
        self.assertAlmostEqual(dnl[301 - 1], -1.0, places=9)
        self.assertAlmostEqual(figures["dnl_lsb"], 1.0, places=6)
        self.assertAlmostEqual(inl[300 - 1], 1.0, places=9)
        self.assertAlmostEqual(inl[301 - 1], 0.0, places=9)
        self.assertAlmostEqual(figures["inl_lsb"], 1.0, places=6)

    def test_half_step_has_its_sign(self):
        transitions = ideal_transitions()
        transitions[700] -= 0.5
        figures, dnl, inl = self.record(transitions)
        self.assertAlmostEqual(dnl[699], -0.5, places=9)
        self.assertAlmostEqual(dnl[700], 0.5, places=9)
        self.assertAlmostEqual(inl[699], -0.5, places=9)
        self.assertAlmostEqual(figures["inl_lsb"], 0.5, places=6)

    def test_missing_code(self):
        transitions = ideal_transitions()
        transitions[511] = transitions[512]
        figures, dnl, inl = self.record(transitions)
        self.assertAlmostEqual(dnl[512 - 1], -1.0, places=9)
        self.assertAlmostEqual(dnl[511 - 1], 1.0, places=9)
        self.assertAlmostEqual(figures["dnl_lsb"], 1.0, places=6)

    def test_end_point_line(self):
        # A gain error alone leaves no end-point INL.
        figures, dnl, inl = self.record(ideal_transitions() * 0.995 + 0.2)
        self.assertLess(figures["dnl_lsb"], 0.02)
        self.assertLess(figures["inl_lsb"], 0.02)

    def test_bow_reads_its_peak(self):
        codes = np.arange(1, 1024, dtype=float)
        bow = 0.75 * np.sin(np.pi * codes / 1024)
        figures, dnl, inl = self.record(codes + bow, step=1 / 256)
        self.assertAlmostEqual(figures["inl_lsb"], 0.75, delta=0.01)
        self.assertAlmostEqual(figures["dnl_lsb"], 0.75 * np.pi / 1024, delta=0.01)

    def test_worst_of_unequal_errors_either_order(self):
        for small, large in ((200, 800), (800, 200)):
            transitions = ideal_transitions()
            transitions[small] += 0.25
            transitions[large] -= 0.75
            figures, dnl, inl = self.record(transitions)
            self.assertAlmostEqual(figures["dnl_lsb"], 0.75, places=6, msg=f"larger step at {large}")
            self.assertAlmostEqual(figures["inl_lsb"], 0.75, places=6, msg=f"larger step at {large}")

    def test_sixteen_hits_on_average_pass(self):
        figures = self.figures(["density", self.write(ramp_codes(ideal_transitions(), step=1 / 16))])
        self.assertLess(figures["dnl_lsb"], 1e-9)

    def test_too_fast_ramp_fails(self):
        self.fails(["density", self.write(ramp_codes(ideal_transitions(), step=1 / 15))], "fewer than 16")

    def test_short_ramp_fails(self):
        codes = ramp_codes(ideal_transitions())
        self.fails(["density", self.write(codes[codes < 1000])], "both end codes")
        self.fails(["density", self.write(codes[codes > 20])], "both end codes")

    def test_missing_file_fails(self):
        self.fails(["density", self.path / "absent.txt"], "can't read")

    def test_empty_file_fails(self):
        self.fails(["density", self.write([])], "is empty")

    def test_garbled_line_fails(self):
        self.fails(["density", CASES / "garbled_codes.txt"], "line 3")

    def test_out_of_range_code_fails(self):
        codes = list(ramp_codes(ideal_transitions()))
        self.fails(["density", self.write(codes + [1024])], "outside 0 to 1023")
        self.fails(["density", self.write([-1] + codes)], "outside 0 to 1023")


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

class Spectrum(Command):

    def measure(self, codes, cycles=CYCLES):
        return self.figures(["spectrum", self.write(codes), "--cycles", cycles])

    def test_ideal_full_scale_sine(self):
        figures = self.measure(sine_codes(511.9))
        self.assertGreater(figures["enob_bits"], 9.9)
        self.assertLess(figures["enob_bits"], 10.05)
        self.assertAlmostEqual(figures["sinad_db"], 6.02 * figures["enob_bits"] + 1.76, places=3)

    def test_ideal_sine_below_full_scale(self):
        # No full-scale correction, so -0.5 dBFS costs 0.083 bit.
        figures = self.measure(sine_codes(MINUS_HALF_DB))
        self.assertAlmostEqual(figures["enob_bits"], 10 - 0.5 / 6.02, delta=0.03)

    def test_gaussian_noise(self):
        for sigma in (0.5, 1.0, 2.0):
            figures = self.measure(sine_codes(MINUS_HALF_DB, noise=sigma, seed=11))
            error = math.sqrt(sigma ** 2 + 1 / 12)
            expected = (20 * math.log10(MINUS_HALF_DB / math.sqrt(2) / error) - 1.76) / 6.02
            self.assertAlmostEqual(figures["enob_bits"], expected, delta=0.05, msg=f"sigma {sigma} LSB")

    def test_known_harmonic(self):
        for order, level_db in ((3, -50.0), (2, -56.0)):
            level = MINUS_HALF_DB * 10 ** (level_db / 20)
            figures = self.measure(sine_codes(MINUS_HALF_DB, harmonic=(order, level)))
            self.assertAlmostEqual(figures["sfdr_db"], -level_db, delta=0.2, msg=f"harmonic {order}")

    def test_worst_spur_of_two_either_order(self):
        for third, fifth in ((-62.0, -70.0), (-70.0, -62.0)):
            phase = 2 * np.pi * CYCLES * np.arange(LENGTH) / LENGTH
            inputs = (512.0 + MINUS_HALF_DB * np.sin(phase)
                      + MINUS_HALF_DB * 10 ** (third / 20) * np.sin(3 * phase)
                      + MINUS_HALF_DB * 10 ** (fifth / 20) * np.sin(5 * phase))
            figures = self.measure(np.floor(inputs).astype(int))
            self.assertAlmostEqual(figures["sfdr_db"], 62.0, delta=0.3, msg=f"third {third} dBc")

    def test_spectrum_record_in_dbfs(self):
        codes = self.write(sine_codes(MINUS_HALF_DB))
        table = self.path / "spectrum.txt"
        self.figures(["spectrum", codes, "--cycles", CYCLES, "--record", table])
        rows = np.loadtxt(table)
        self.assertEqual(len(rows), LENGTH // 2 + 1)
        self.assertAlmostEqual(rows[CYCLES, 2], -0.5, delta=0.02)
        self.assertAlmostEqual(rows[CYCLES, 1], CYCLES / LENGTH, places=6)

    def test_even_or_shared_cycles_fail(self):
        codes = self.write(sine_codes(MINUS_HALF_DB, cycles=1986))
        self.fails(["spectrum", codes, "--cycles", 1986], "must be odd")
        self.fails(["spectrum", codes, "--cycles", 2049], "must lie between")
        self.fails(["spectrum", codes, "--cycles", 0], "must lie between")

    def test_wrong_length_fails(self):
        codes = sine_codes(MINUS_HALF_DB)
        self.fails(["spectrum", self.write(codes[:-1]), "--cycles", CYCLES], "not 4096")
        self.fails(["spectrum", self.write(np.append(codes, 512)), "--cycles", CYCLES], "not 4096")

    def test_missing_empty_and_garbled_fail(self):
        self.fails(["spectrum", self.path / "absent.txt", "--cycles", CYCLES], "can't read")
        self.fails(["spectrum", self.write([]), "--cycles", CYCLES], "is empty")
        self.fails(["spectrum", CASES / "garbled_codes.txt", "--cycles", CYCLES], "line 3")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

class CommandLine(unittest.TestCase):

    def run_script(self, *arguments):
        return subprocess.run([sys.executable, str(SCRIPTS / "linearity.py"), *map(str, arguments)],
                              capture_output=True, text=True, check=False)

    def test_prints_both_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "codes.txt"
            path.write_text("".join(f"{code}\n" for code in ramp_codes(ideal_transitions())))
            result = self.run_script("density", path)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual([line.split(" = ")[0] for line in result.stdout.splitlines()], ["dnl_lsb", "inl_lsb"])

    def test_garbled_input_exits_non_zero(self):
        result = self.run_script("density", CASES / "garbled_codes.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_missing_cycles_exits_non_zero(self):
        result = self.run_script("spectrum", CASES / "garbled_codes.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
