#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# device_voltage.py    largest voltage across any MOS device
# ----------------------------------------------------------------------------
"""Reads a transient record of every node and the netlist that made it, and
prints the largest voltage that any MOS device saw between its terminals.

    device_voltage.py [RECORD [NETLIST ...]]

By default the record is $SIGNOFF_DIR/device_voltage.dat, written by wrdata
with wr_vecnames (read as the conversion records are), and the netlists are
$SIGNOFF_DIR/run.sp and cells.spice."""

import os
import sys
from pathlib import Path

import numpy as np

from conversion import MeasureError, load

# Kit devices whose subcircuit ports are d g s b
NMOS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"}
PMOS = {"sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_lvt"}
GROUND = {"0", "gnd"}
# The kit's standard-cell netlists carry no junction areas, so a node between
# two series devices floats and rings in the simulation. Those cells switch
# between the rails and are the kit's own, so their devices are not counted.
KIT_CELLS = "sky130_fd_sc_"
PAIRS = ("gate_source", "gate_drain", "drain_source", "gate_bulk")


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.split("\n"):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_netlist(texts):
    """({subcircuit: (ports, instances)}, top-level instances); an instance is (name, nets, cell)."""
    cells, top, current = {}, [], None
    for text in texts:
        for line in logical_lines(text):
            words = line.lower().split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = words[1]
                cells[current] = (ports, [])
            elif words[0] == ".ends":
                current = None
            elif words[0][0] == "x":
                fields = [word for word in words if "=" not in word]
                if len(fields) < 3:
                    raise MeasureError(f"instance line without nets and cell: {line}")
                instance = (fields[0], fields[1:-1], fields[-1])
                (cells[current][1] if current else top).append(instance)
    return cells, top


def devices(cells, top):
    """(path, kind, {terminal: node}) of every kit MOS device outside the kit's
    standard cells, with nodes named as ngspice names them, and the number of
    standard-cell instances left out."""
    found, skipped = [], []

    def walk(instances, prefix, mapping):
        for name, nets, cell in instances:
            nodes = [mapping.get(net, net if net in GROUND else prefix + net) for net in nets]
            path = prefix + name
            if cell.startswith(KIT_CELLS):
                skipped.append(path)
            elif cell in NMOS or cell in PMOS:
                if len(nodes) != 4:
                    raise MeasureError(f"{path} has {len(nodes)} nets, not d g s b")
                found.append((path, "n" if cell in NMOS else "p", dict(zip("dgsb", nodes))))
            elif cell in cells:
                ports, inner = cells[cell]
                if len(ports) != len(nodes):
                    raise MeasureError(f"{path} gives {len(nodes)} nets to {cell}, which has {len(ports)} ports")
                walk(inner, path + ".", dict(zip(ports, nodes)))

    walk(top, "", {})
    if not found:
        raise MeasureError("the netlist holds no MOS device outside the kit's standard cells")
    return found, len(skipped)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def stress(kind, volts):
    """Largest magnitude of each pair over the record, for one device.

    Gate to bulk counts only while the surface is accumulated (an NMOS gate
    below its bulk, a PMOS gate above its well). Otherwise a channel or a
    depletion layer carries the difference, and the oxide sees no more than
    gate to source or gate to drain."""
    drain, gate, source, bulk = (volts[terminal] for terminal in "dgsb")
    accumulated = gate < bulk if kind == "n" else gate > bulk
    return {
        "gate_source": np.abs(gate - source),
        "gate_drain": np.abs(gate - drain),
        "drain_source": np.abs(drain - source),
        "gate_bulk": np.where(accumulated, np.abs(gate - bulk), 0.0),
    }


def worst(data, found):
    """{pair: (volts, device, time)} of the largest value of each pair."""
    time = data["time"]
    zero = np.zeros_like(time)
    result = {pair: (-1.0, "", 0.0) for pair in PAIRS}
    for path, kind, nodes in found:
        missing = [node for node in nodes.values() if node not in GROUND and node not in data]
        if missing:
            raise MeasureError(f"the record lacks {', '.join(sorted(set(missing)))} of {path}")
        volts = {terminal: zero if node in GROUND else data[node] for terminal, node in nodes.items()}
        for pair, values in stress(kind, volts).items():
            index = int(np.argmax(values))
            if values[index] > result[pair][0]:
                result[pair] = (float(values[index]), path, float(time[index]))
    return result


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    record = Path(arguments[0]) if arguments else folder / "device_voltage.dat"
    netlists = [Path(name) for name in arguments[1:]] or [folder / "run.sp", folder / "cells.spice"]
    try:
        texts = []
        for path in netlists:
            try:
                texts.append(path.read_text())
            except OSError as error:
                raise MeasureError(f"can't read {path}: {error.strerror}") from None
        found, skipped = devices(*read_netlist(texts))
        result = worst(load(record), found)
    except MeasureError as error:
        print(f"device_voltage.py: {error}", file=sys.stderr)
        return 1
    for pair in PAIRS:
        print(f"{pair}_v = {result[pair][0]:.6g}")
    volts, path, when = max(result.values())
    print(f"device_v = {volts:.6g}")
    print(f"device_voltage.py: largest across {path} at {when * 1e9:.3f} ns, {len(found)} devices read, "
          f"{skipped} standard cells not counted")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
