# ----------------------------------------------------------------------------
# test_device_voltage.py    known-answer tests of the device-voltage figure
# ----------------------------------------------------------------------------

import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import device_voltage  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

NETLIST = """switch pair
.subckt pair in out gate VDD VSS
Xpass out gate in VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xpull out low VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29
R1 gate low 1k
.ends
Xone a b g vdd 0 pair
Xtwo c d h vdd 0 pair
Xbuffer g 0 0 vdd vdd h sky130_fd_sc_hd__inv_1
"""

KIT_CELL = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


def write_record(folder, columns, name="record.dat"):
    """A wrdata-style record: one header line, then one row per time point."""
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"
    path = Path(folder) / name
    path.write_text(text)
    return path


def run(arguments):
    output, errors = io.StringIO(), io.StringIO()
    with redirect_stdout(output), redirect_stderr(errors):
        status = device_voltage.main([str(argument) for argument in arguments])
    figures = {}
    for line in output.getvalue().splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, figures, output.getvalue() + errors.getvalue()


def quiet_columns(time):
    """Both pairs idle: every node at 0.9 V, the supply at 1.2 V."""
    level = np.full_like(time, 0.9)
    columns = {"time": time, "vdd": np.full_like(time, 1.2)}
    for node in ["a", "b", "g", "c", "d", "h", "xone.low", "xtwo.low"]:
        columns[node] = level.copy()
    return columns


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

class RecordCase(unittest.TestCase):
    """A folder with the two-pair netlist and eleven time points."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.netlist = Path(self.folder.name) / "run.sp"
        self.netlist.write_text(NETLIST)
        self.time = np.linspace(0, 10e-9, 11)

    def tearDown(self):
        self.folder.cleanup()


class KnownAnswer(RecordCase):

    def figures(self, columns):
        status, figures, text = run([write_record(self.folder.name, columns), self.netlist])
        self.assertEqual(status, 0, text)
        return figures, text

    def test_gate_drain_of_boosted_gate(self):
        columns = quiet_columns(self.time)
        columns["g"][5] = 3.1
        figures, text = self.figures(columns)
        self.assertAlmostEqual(figures["gate_source_v"], 2.2, places=6)
        self.assertAlmostEqual(figures["gate_drain_v"], 2.2, places=6)
        self.assertAlmostEqual(figures["drain_source_v"], 0.3, places=6)
        self.assertAlmostEqual(figures["device_v"], 2.2, places=6)
        self.assertIn("xone.xpass", text)

    def test_drain_source_across_open_switch(self):
        columns = quiet_columns(self.time)
        columns["b"][3] = 0.0
        columns["a"][3] = 1.45
        figures, _ = self.figures(columns)
        self.assertAlmostEqual(figures["drain_source_v"], 1.45, places=6)
        self.assertAlmostEqual(figures["gate_drain_v"], 0.9, places=6)
        self.assertAlmostEqual(figures["gate_source_v"], 0.55, places=6)

    def test_gate_bulk_counts_only_in_accumulation(self):
        columns = quiet_columns(self.time)
        columns["g"][:] = 2.6
        columns["a"][:] = 1.8
        columns["b"][:] = 1.8
        figures, _ = self.figures(columns)
        self.assertAlmostEqual(figures["gate_bulk_v"], 0.0, places=6)
        self.assertAlmostEqual(figures["gate_source_v"], 0.8, places=6)
        columns["g"][4] = -0.3
        figures, _ = self.figures(columns)
        self.assertAlmostEqual(figures["gate_bulk_v"], 0.3, places=6)

    def test_pmos_gate_above_well(self):
        columns = quiet_columns(self.time)
        columns["xtwo.low"][7] = 2.5
        figures, text = self.figures(columns)
        self.assertAlmostEqual(figures["gate_bulk_v"], 1.3, places=6)
        self.assertAlmostEqual(figures["gate_drain_v"], 1.6, places=6)
        self.assertIn("xtwo.xpull", text)


# ----------------------------------------------------------------------------
# Worst of several devices, in both orders
# ----------------------------------------------------------------------------

class Worst(unittest.TestCase):
    def test_larger_device_wins_in_either_order(self):
        time = np.linspace(0, 10e-9, 11)
        for first, second in [(2.5, 3.0), (3.0, 2.5)]:
            with tempfile.TemporaryDirectory() as folder:
                netlist = Path(folder) / "run.sp"
                netlist.write_text(NETLIST)
                columns = quiet_columns(time)
                columns["g"][2] = first
                columns["h"][8] = second
                status, figures, text = run([write_record(folder, columns), netlist])
            self.assertEqual(status, 0, text)
            self.assertAlmostEqual(figures["gate_source_v"], max(first, second) - 0.9, places=6)
            self.assertIn("xone.xpass" if first > second else "xtwo.xpass", text)
            self.assertIn("at 2.000 ns" if first > second else "at 8.000 ns", text)

    def test_ground_and_ports_map_to_parent_nets(self):
        cells, top = device_voltage.read_netlist([NETLIST])
        found = {path: nodes for path, _, nodes in device_voltage.devices(cells, top)[0]}
        self.assertEqual(found["xone.xpass"], {"d": "b", "g": "g", "s": "a", "b": "0"})
        self.assertEqual(found["xtwo.xpull"], {"d": "d", "g": "xtwo.low", "s": "vdd", "b": "vdd"})


    def test_standard_cells_not_counted(self):
        cells, top = device_voltage.read_netlist([KIT_CELL, NETLIST])
        found, skipped = device_voltage.devices(cells, top)
        self.assertEqual(sorted(path for path, _, _ in found), ["xone.xpass", "xone.xpull", "xtwo.xpass", "xtwo.xpull"])
        self.assertEqual(skipped, 1)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

class BadInput(RecordCase):

    def test_node_missing_from_record(self):
        columns = quiet_columns(self.time)
        del columns["xtwo.low"]
        status, figures, text = run([write_record(self.folder.name, columns), self.netlist])
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})
        self.assertIn("xtwo.low", text)

    def test_garbled_record(self):
        status, figures, text = run([CASES / "garbled_record.dat", self.netlist])
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})
        self.assertIn("not numbers", text)

    def test_missing_record(self):
        status, figures, _ = run([Path(self.folder.name) / "absent.dat", self.netlist])
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_netlist_without_devices(self):
        empty = Path(self.folder.name) / "empty.sp"
        empty.write_text("no devices\nR1 a 0 1k\n")
        status, figures, _ = run([write_record(self.folder.name, quiet_columns(self.time)), empty])
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_wrong_port_count(self):
        broken = Path(self.folder.name) / "broken.sp"
        broken.write_text(NETLIST.replace("Xtwo c d h vdd 0 pair", "Xtwo c d h vdd pair"))
        status, figures, text = run([write_record(self.folder.name, quiet_columns(self.time)), broken])
        self.assertEqual(status, 1)
        self.assertIn("xtwo", text)


if __name__ == "__main__":
    unittest.main()
