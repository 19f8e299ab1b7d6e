#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# array_standin.py    flat stand-in for the extracted CDAC array
# ----------------------------------------------------------------------------
"""Writes cdac_array as a flat netlist shaped like Magic's extraction of the
drawn array: every unit and dummy its own kit instance, and a few fixed
couplings between nets.

    array_standin.py FILE [--plain UNIT_FF]

--plain writes each unit as a plain capacitor of UNIT_FF, for tests that run
ngspice without the kit."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cdac_netlist  # noqa: E402

DUMMIES_PER_SIDE = 186

# Couplings between nets, fF
COUPLINGS = [
    ("vdacp",    "VSS",      40.0),
    ("vdacm",    "VSS",      41.0),
    ("vdacp",    "vdacm",     0.5),
    ("p_c3a",    "vdacp",     0.05),
    ("p_c1b",    "vdacp",     0.03),
    ("p_c0a",    "vdacp",     0.02),
    ("m_c2b",    "vdacm",     0.04),
    ("m_c0b",    "vdacm",     0.01),
    ("p_boosta", "vdacm",     0.1),
    ("m_c8b",    "vdacp",     0.2),
    ("p_c8a",    "p_c8b",     2.0),
    ("p_c8a",    "VSS",       5.0),
]


def ports():
    return ["vdacp", "vdacm", *cdac_netlist.bottom_nets("p"), *cdac_netlist.bottom_nets("m"), "VSS"]


def netlist(plain_ff=None):
    def unit(name, top, bottom):
        if plain_ff is None:
            return f"X{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w=1 l=1"
        return f"C{name} {top} {bottom} {plain_ff:g}f"

    rule = "* " + "-" * 76
    lines = [rule, "* cdac_array stand-in, flat, one instance a unit", rule, "",
             ".subckt cdac_array " + " ".join(ports()), ""]
    for side in "pm":
        top = f"vdac{side}"
        for name, units, _, _ in cdac_netlist.ARRAY:
            for half in (["a", "b"] if units else [""]):
                net = f"{side}_{name}{half}"
                lines += [unit(f"{net}_{index}", top, net) for index in range(max(units, 1))]
        lines += [unit(f"{side}_x_{index}", top, "VSS") for index in range(cdac_netlist.CX_UNITS)]
        lines += [unit(f"{side}_dummy_{index}", "VSS", "VSS") for index in range(DUMMIES_PER_SIDE)]
    lines.append("")
    lines += [f"Ccouple{index} {first} {second} {value:g}f" for index, (first, second, value) in enumerate(COUPLINGS)]
    lines += ["", ".ends cdac_array", ""]
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("file")
    parser.add_argument("--plain", type=float, metavar="UNIT_FF")
    options = parser.parse_args(arguments)
    Path(options.file).write_text(netlist(options.plain))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
