# ----------------------------------------------------------------------------
# test_conversion.py    known-answer tests of the conversion figures
# ----------------------------------------------------------------------------

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import conversion  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
NS = 1e-9


# ----------------------------------------------------------------------------
# Synthetic record
# ----------------------------------------------------------------------------

def pulse_train(time, edges, width, vdd=VDD):
    """High for width after each rising edge, with 0.1 ns ramps."""
    values = np.zeros_like(time)
    for edge in edges:
        values = np.maximum(values, vdd * np.clip((time - edge) / (0.1 * NS), 0, 1) * np.clip((edge + width + 0.1 * NS - time) / (0.1 * NS), 0, 1))
    return values


def record(code=665, start=600 * NS, done=830 * NS, levels=None, updates_lead=None, step=0.05, control_lag=0.0,
           dec_bits=None, dec_leads=None):
    """One settling conversion at 100 ns and a measured one at start.

    levels: common mode at each of the ten decisions, as volts.
    updates_lead: time from each CLKC_REQ fall to the next clock, ns (nine values).
    step: differential change between the first two decisions, volts.
    control_lag: capacitor controls change this long after CLKC_REQ falls, ns.
    dec_bits: DEC after each decision, the bits of code by default, with DEC
    starting opposite the first.
    dec_leads: DEC crosses VDD/2 this long before VALID does, ns (ten values)."""
    time = np.arange(0, 1000 * NS, 0.05 * NS)
    levels = levels or [VDD / 2 + 0.01 * index for index in range(10)]
    updates_lead = updates_lead or [12.0] * 9
    clocks = [start + 20 * NS]
    for lead in updates_lead:
        clocks.append(clocks[-1] + 10 * NS + lead * NS)
    data = {"time": time}
    data["ex_clk"] = pulse_train(time, [100 * NS, start], 250 * NS)
    data["done"] = np.maximum(pulse_train(time, [320 * NS], start - 320 * NS), pulse_train(time, [done], 500 * NS))
    data["xcore.clk"] = pulse_train(time, clocks, 5 * NS)
    data["valid"] = pulse_train(time, [edge + 2 * NS for edge in clocks], 4 * NS)
    dec_bits = dec_bits or [code >> bit & 1 for bit in range(9, -1, -1)]
    dec_leads = dec_leads or [0.5] * 10
    data["dec"] = decision_record(time, clocks, dec_bits, dec_leads)
    falls = [edge + 5 * NS for edge in clocks[:-1]]
    request = np.zeros_like(time)
    for rise, fall in zip(clocks, falls + [clocks[-1] + 5 * NS]):
        request = np.maximum(request, pulse_train(time, [rise - 1 * NS], fall - rise + 1 * NS))
    data["clkc_req"] = request
    # One control per decision rises after the CLKC_REQ fall, the MSB's first.
    controls = ["boost"] + [f"up{bit}" for bit in range(8, -1, -1)] + [f"dn{bit}" for bit in range(8, -1, -1)]
    for name in controls:
        data[name] = np.zeros_like(time)
    for bit, fall in zip(range(8, -1, -1), falls):
        data[f"up{bit}"] = np.where(time > fall + control_lag * NS, VDD, 0.0)
    # Common mode and differential levels held between decisions.
    common = np.full_like(time, VDD / 2)
    differential = np.zeros_like(time)
    bounds = [start] + [edge + 1 * NS for edge in clocks]
    for index, level in enumerate(levels):
        span = (time >= bounds[index]) & (time < bounds[index + 1])
        common[span] = level
        differential[span] = 0.2 if index == 0 else 0.2 - step
    data["xcore.vdacp"] = common + differential / 2
    data["xcore.vdacm"] = common - differential / 2
    data["vcmt"] = np.full_like(time, VDD / 2) + 0.003
    for bit in range(10):
        value = VDD if code >> bit & 1 else 0.0
        data[f"dout{bit}"] = np.where(time > done, value, VDD - value)
    return data


def decision_record(time, clocks, bits, leads):
    """DEC with a 0.1 ns ramp centred lead ns before each VALID crossing,
    which lies 2.05 ns after its clock."""
    level = VDD * (1 - bits[0])
    values = np.full_like(time, level)
    for edge, bit, lead in zip(clocks, bits, leads):
        target = VDD * bit
        if target != level:
            centre = edge + 2.05 * NS - lead * NS
            values += (target - level) * np.clip((time - centre + 0.05 * NS) / (0.1 * NS), 0, 1)
            level = target
    return values


def series_record(codes, starts, times, end=None, inputs=None):
    """EX_CLK, DONE, DOUT and VIN of one conversion at each start, each taking
    the matching time in ns. A time of None leaves that conversion unfinished.
    inputs gives VIN at each start as a fraction of VDD (0.5 by default); VIN
    moves to the next level halfway between two starts."""
    end = end or starts[-1] + 1000 * NS
    time = np.arange(0, end, 0.05 * NS)
    data = {"time": time, "ex_clk": pulse_train(time, starts, 250 * NS)}
    inputs = inputs or [0.5] * len(starts)
    vin = np.full_like(time, inputs[0] * VDD)
    for level, previous, start in zip(inputs[1:], starts, starts[1:]):
        vin[time > (previous + start) / 2] = level * VDD
    data["vin"] = vin
    done = np.zeros_like(time)
    word = np.zeros((10, len(time)))
    bounds = [*starts[1:], end]
    for code, start, taken, bound in zip(codes, starts, times, bounds):
        if taken is None:
            continue
        finished = start + taken * NS
        span = (time > finished) & (time < bound)
        done[span] = VDD
        for bit in range(10):
            word[bit, time > finished] = VDD if code >> bit & 1 else 0.0
    data["done"] = done
    for bit in range(10):
        data[f"dout{bit}"] = word[bit]
    return data


def write(data, path):
    names = ["time"] + [name if name == "time" else f"v({name})" for name in data if name != "time"]
    columns = np.column_stack([data[name] for name in data])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, columns, fmt="%.10e")


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

class KnownAnswer(unittest.TestCase):

    def test_code_and_time(self):
        figures = conversion.analyse(record(code=665), VDD)
        self.assertEqual(figures["code"], 665)
        self.assertAlmostEqual(figures["t_conv_ns"], 230.0, delta=0.1)
        self.assertEqual(figures["clock_edges"], 10)

    def test_code_is_read_after_done(self):
        figures = conversion.analyse(record(code=0b0101100110), VDD)
        self.assertEqual(figures["code"], 0b0101100110)

    def test_bit_times_follow_the_sampling_edge(self):
        figures = conversion.analyse(record(), VDD)
        self.assertAlmostEqual(figures["bit9_ns"], 22.0, delta=0.1)
        self.assertAlmostEqual(figures["bit8_ns"], 44.0, delta=0.1)
        self.assertAlmostEqual(figures["bit0_ns"], 22.0 + 9 * 22.0, delta=0.1)

    def test_common_mode(self):
        figures = conversion.analyse(record(levels=[0.9, 0.95, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 1.08]), VDD)
        self.assertAlmostEqual(figures["cm_dev_frac"], 0.18 / VDD, delta=1e-4)

    def test_common_mode_below_mid_counts(self):
        figures = conversion.analyse(record(levels=[0.72] + [0.9] * 9), VDD)
        self.assertAlmostEqual(figures["cm_dev_frac"], 0.18 / VDD, delta=1e-4)

    def test_worst_common_mode_in_both_orders(self):
        high_first = [0.9 + 0.2, 0.9 + 0.1] + [0.9] * 8
        high_last = [0.9 + 0.1, 0.9 + 0.2] + [0.9] * 8
        for levels in (high_first, high_last):
            self.assertAlmostEqual(conversion.analyse(record(levels=levels), VDD)["cm_dev_frac"], 0.2 / VDD, delta=1e-4)

    def test_settling_least_in_both_orders(self):
        short_first = [7.0, 12.0] + [12.0] * 7
        short_last = [12.0] * 8 + [7.0]
        for leads in (short_first, short_last):
            figures = conversion.analyse(record(updates_lead=leads), VDD)
            self.assertAlmostEqual(figures["min_settle_ns"], 7.0 + 5.0, delta=0.1)

    def test_settling_from_late_controls(self):
        figures = conversion.analyse(record(control_lag=3.6), VDD)
        self.assertAlmostEqual(figures["min_settle_ns"], 12.0 + 5.0 - 3.6, delta=0.1)

    def test_record_without_controls(self):
        data = record()
        del data["dn4"]
        with self.assertRaises(conversion.MeasureError):
            conversion.analyse(data, VDD)

    def test_attenuation_from_first_step(self):
        step = 0.25 * VDD / 4
        self.assertAlmostEqual(conversion.analyse(record(step=step), VDD)["attenuation"], 0.25, delta=1e-3)
        self.assertAlmostEqual(conversion.analyse(record(step=-step), VDD)["attenuation"], 0.25, delta=1e-3)

    def test_vcmt_error(self):
        self.assertAlmostEqual(conversion.analyse(record(), VDD)["vcmt_error_mv"], 3.0, delta=0.01)

    def test_unfinished_conversion_has_no_code(self):
        data = record()
        data["done"] = np.where(data["time"] < 600 * NS, data["done"], 0.0)
        with redirect_stderr(io.StringIO()):
            figures = conversion.analyse(data, VDD)
        self.assertNotIn("code", figures)
        self.assertNotIn("t_conv_ns", figures)


class DecisionLead(unittest.TestCase):

    def test_least_lead_in_both_orders(self):
        short_first = [0.35] + [0.8] * 9
        short_last = [0.8] * 9 + [0.35]
        for leads in (short_first, short_last):
            figures = conversion.analyse(record(code=0b1010101010, dec_leads=leads), VDD)
            self.assertAlmostEqual(figures["dec_lead_ns"], 0.35, delta=0.01)

    def test_falling_edge_counts(self):
        leads = [0.8] * 10
        leads[3] = 0.4
        figures = conversion.analyse(record(code=0b1110000000, dec_leads=leads), VDD)
        self.assertAlmostEqual(figures["dec_lead_ns"], 0.4, delta=0.01)

    def test_dec_after_valid_is_negative(self):
        leads = [0.8] * 10
        leads[5] = -0.2
        figures = conversion.analyse(record(code=0b1010101010, dec_leads=leads), VDD)
        self.assertAlmostEqual(figures["dec_lead_ns"], -0.2, delta=0.01)

    def test_repeated_bit_gives_no_lead(self):
        # Only the MSB moves DEC, so the leads given to held decisions are ignored.
        leads = [0.9] + [0.1] * 9
        figures = conversion.analyse(record(code=0b1111111111, dec_leads=leads), VDD)
        self.assertAlmostEqual(figures["dec_lead_ns"], 0.9, delta=0.01)

    def test_still_dec_gives_no_figure(self):
        data = record(code=0, dec_bits=[0] * 10)
        data["dec"] = np.zeros_like(data["time"])
        with redirect_stderr(io.StringIO()) as err:
            figures = conversion.analyse(data, VDD)
        self.assertNotIn("dec_lead_ns", figures)
        self.assertIn("DEC", err.getvalue())

    def test_record_without_dec_fails(self):
        data = record()
        del data["dec"]
        with self.assertRaises(conversion.MeasureError):
            conversion.analyse(data, VDD)


class Series(unittest.TestCase):

    STARTS = [150 * NS, 2150 * NS, 9150 * NS, 9650 * NS]
    LABELS = ["reset", "short", "discarded", "valid"]

    def test_every_code_and_error(self):
        data = series_record([512, 511, 498, 257], self.STARTS, [170, 171, 176, 172], inputs=[0.5, 0.5, 0.25, 0.25])
        figures = conversion.series(data, VDD, self.LABELS)
        self.assertEqual([figures[f"ideal_code_{label}"] for label in self.LABELS], [512, 512, 256, 256])
        self.assertEqual([figures[f"code_{label}"] for label in self.LABELS], [512, 511, 498, 257])
        self.assertEqual([figures[f"code_error_{label}_lsb"] for label in self.LABELS], [0, 1, 242, 1])
        self.assertAlmostEqual(figures["t_conv_discarded_ns"], 176.0, delta=0.1)
        self.assertAlmostEqual(figures["t_conv_reset_ns"], 170.0, delta=0.1)

    def test_error_is_unsigned_either_side(self):
        for code in (509, 515):
            data = series_record([512, code], self.STARTS[:2], [170, 170])
            self.assertEqual(conversion.series(data, VDD, ["reset", "short"])["code_error_short_lsb"], 3)

    def test_input_read_at_each_sampling_edge(self):
        for inputs, ideal in (([0.25, 0.75], [256, 768]), ([0.75, 0.25], [768, 256])):
            data = series_record([256, 768], self.STARTS[:2], [170, 170], inputs=inputs)
            figures = conversion.series(data, VDD, ["reset", "short"])
            self.assertEqual([figures["ideal_code_reset"], figures["ideal_code_short"]], ideal)
            self.assertEqual(figures["code_error_short_lsb"], abs(768 - ideal[1]))

    def test_unfinished_conversion_takes_no_later_done(self):
        data = series_record([512, 700, 498, 515], self.STARTS, [170, None, 176, 172])
        with redirect_stderr(io.StringIO()) as err:
            figures = conversion.series(data, VDD, self.LABELS)
        self.assertNotIn("code_short", figures)
        self.assertIn("short", err.getvalue())
        self.assertEqual(figures["code_discarded"], 498)
        self.assertEqual(figures["code_valid"], 515)

    def test_last_conversion_unfinished(self):
        data = series_record([512, 513], self.STARTS[:2], [170, None])
        with redirect_stderr(io.StringIO()):
            figures = conversion.series(data, VDD, ["reset", "short"])
        self.assertEqual(figures["code_reset"], 512)
        self.assertNotIn("code_error_short_lsb", figures)

    def test_fewer_edges_than_labels_fails(self):
        data = series_record([512, 513], self.STARTS[:2], [170, 170])
        with self.assertRaises(conversion.MeasureError):
            conversion.series(data, VDD, self.LABELS)

    def test_record_without_done_fails(self):
        data = series_record([512], self.STARTS[:1], [170])
        del data["done"]
        with self.assertRaises(conversion.MeasureError):
            conversion.series(data, VDD, ["reset"])

    def test_record_without_input_fails(self):
        data = series_record([512], self.STARTS[:1], [170])
        del data["vin"]
        with self.assertRaises(conversion.MeasureError):
            conversion.series(data, VDD, ["reset"])


class IdealCode(unittest.TestCase):

    def test_floor_and_clip(self):
        self.assertEqual(conversion.ideal_code(0.5), 512)
        self.assertEqual(conversion.ideal_code(0.00341796875), 3)
        self.assertEqual(conversion.ideal_code(0.50048828125), 512)
        self.assertEqual(conversion.ideal_code(0.49951171875), 511)
        self.assertEqual(conversion.ideal_code(1.0), 1023)
        self.assertEqual(conversion.ideal_code(-0.1), 0)


class Command(unittest.TestCase):

    def run_main(self, arguments, **environment):
        saved = dict(os.environ)
        os.environ.update({key: str(value) for key, value in environment.items()})
        out, err = io.StringIO(), io.StringIO()
        try:
            with redirect_stdout(out), redirect_stderr(err):
                status = conversion.main(arguments)
        finally:
            os.environ.clear()
            os.environ.update(saved)
        return status, out.getvalue(), err.getvalue()

    def test_ramp_error(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "conversion.dat"
            write(record(code=300), path)
            status, out, _ = self.run_main(["ramp", str(path)], SIGNOFF_VDD=VDD, SIGNOFF_VIN_FRAC=0.29345703125)
        self.assertEqual(status, 0)
        self.assertIn("code_error_lsb = 0", out)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "conversion.dat"
            write(record(code=302), path)
            status, out, _ = self.run_main(["ramp", str(path)], SIGNOFF_VDD=VDD, SIGNOFF_VIN_FRAC=0.29345703125)
        self.assertIn("code_error_lsb = 2", out)

    def test_missing_file_fails(self):
        status, out, err = self.run_main(["convert", str(CASES / "no_such_record.dat")], SIGNOFF_VDD=VDD)
        self.assertEqual(status, 1)
        self.assertEqual(out, "")

    def test_garbled_file_fails(self):
        status, out, _ = self.run_main(["convert", str(CASES / "garbled_record.dat")], SIGNOFF_VDD=VDD)
        self.assertEqual(status, 1)
        self.assertEqual(out, "")

    def test_record_without_clock_fails(self):
        status, out, err = self.run_main(["convert", str(CASES / "record_without_clock.dat")], SIGNOFF_VDD=VDD)
        self.assertEqual(status, 1)
        self.assertIn("xcore.clk", err)

    def test_missing_supply_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "conversion.dat"
            write(record(), path)
            os.environ.pop("SIGNOFF_VDD", None)
            status, out, _ = self.run_main(["convert", str(path)])
        self.assertEqual(status, 1)

    def test_series_command(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "conversion.dat"
            write(series_record([511, 513], Series.STARTS[:2], [170, 170]), path)
            status, out, _ = self.run_main(["series", "reset,short", str(path)], SIGNOFF_VDD=VDD)
        self.assertEqual(status, 0)
        self.assertIn("code_reset = 511", out)
        self.assertIn("code_error_reset_lsb = 1", out)
        self.assertIn("code_error_short_lsb = 1", out)

    def test_series_labels_must_match_edges(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "conversion.dat"
            write(series_record([511, 513], Series.STARTS[:2], [170, 170]), path)
            status, out, _ = self.run_main(["series", "reset,short,valid", str(path)], SIGNOFF_VDD=VDD)
            self.assertEqual(status, 1)
            self.assertEqual(out, "")
            status, out, _ = self.run_main(["series", "reset,reset", str(path)], SIGNOFF_VDD=VDD)
            self.assertEqual(status, 1)
            self.assertEqual(out, "")

    def test_series_garbled_file_fails(self):
        status, out, _ = self.run_main(["series", "reset", str(CASES / "garbled_record.dat")], SIGNOFF_VDD=VDD)
        self.assertEqual(status, 1)
        self.assertEqual(out, "")

    def test_series_without_labels_is_a_usage_error(self):
        status, _, _ = self.run_main(["series"], SIGNOFF_VDD=VDD)
        self.assertEqual(status, 2)

    def test_unknown_mode_fails(self):
        status, _, _ = self.run_main(["histogram"], SIGNOFF_VDD=VDD)
        self.assertEqual(status, 2)


if __name__ == "__main__":
    unittest.main()
