#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cdac_netlist.py    writes the CDAC level and its capacitor array
# ----------------------------------------------------------------------------
"""Types out the two regular netlists of the CDAC: circuits/cdac_array.spice,
the capacitors alone as drawn by layout/cdac_array.py, and circuits/cdac.spice,
the level around it with the bottom-plate drivers, the P-side pass devices
with their shared bootstrap, and the top-plate reset switches."""

import sys
from pathlib import Path

# Array, per side: name, units per half (0 = one cell, not split), pass and driver sizes
ARRAY = [
    ("boost", 256, 4, 6),
    ("c8",    128, 2, 3),
    ("c7",     64, 1, 1.5),
    ("c6",     32, 1, 1),
    ("c5",     16, 1, 1),
    ("c4",      8, 1, 1),
    ("c3",      4, 1, 1),
    ("c2",      2, 1, 1),
    ("c1",      1, 1, 1),
    ("c0a",     0, 1, 1),
    ("c0b",     0, 1, 1),
]

TOP_SWITCH_SIZE    = 8
SHORT_SWITCH_SIZE  = 4
UNITS_TOTAL        = 1024
CX_UNITS           = 1015
UNIT_FF_TT         = 2.65
PASS_WIDTH         = 0.5
PULL_RATIO         = 4.4
PUSH_MIN           = 0.42
GATE_WIRE_FF       = 50.0
ONB_WIRE_FF        = 60.0

# Runs outside the drawn array, from the floorplan in the CDAC notes
TOP_RUN_FF         = 6.0
BOTTOM_RUN_FF      = 4.0

BITS = [f"{bit}" for bit in range(8, -1, -1)]

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def device(name, drain, gate, source, bulk, model, width):
    """One kit MOS line at l = 0.15 um with its junctions."""
    return (f"{name} {drain} {gate} {source} {bulk} {model} w={width:g} l=0.15 "
            f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}")


def driver_input(side, name, half):
    """How a bottom plate is set after sampling: a rail it never leaves, or the
    kit cell and logic net in front of an inverting driver."""
    if name == "boost":
        return ("rail", "VREFT") if half == "a" else ("inv", "boost")
    if name == "c0b":
        return ("rail", "VREFB")
    if name == "c0a":
        # M-side C0A leaves VREFT at the sampling edge. It waits for bottom_on,
        # which falls after the top plates have opened, because on top_on the
        # plain driver moved it into the charge being sampled.
        return ("inv", "up0") if side == "p" else ("nor", "dn0 bottom_on")
    bit = name[1:]
    if side == "p":
        return ("buf", f"dn{bit}") if half == "a" else ("inv", f"up{bit}")
    return ("buf", f"up{bit}") if half == "a" else ("inv", f"dn{bit}")


def side_lines(side):
    top = "vdacp" if side == "p" else "vdacm"
    lines = []
    for name, units, pass_size, driver_size in ARRAY:
        halves = ["a", "b"] if units else [""]
        cells = units or 1
        lines.append(f"* {name.upper()} {side.upper()} side")
        for half in halves:
            node = f"{side}_{name}{half}"
            control = f"{node}_d"
            kind, source = driver_input(side, name, half)
            tag = f"{side}{name}{half}".upper()
            lines.append(f"CB{tag} {node} VSS {BOTTOM_RUN_FF:g}f ; estimated run from the array to the driver")
            if side == "p":
                width = PASS_WIDTH * pass_size
                lines.append(device(f"XN{tag}", node, "vin_gate", "vin", "VSS", NFET, width))
                lines.append(device(f"XP{tag}", node, "bottom_onb", "vin", "VDD", PFET, width))
            if kind == "rail":
                # The M halves that never leave a rail stay on through a device
                # like their P twin's, so that the comparator's kickback meets the
                # same bottom-plate impedance on both sides.
                on_low, on_high = ("drive_enb", "drive_en") if side == "p" else ("VSS", "VDD")
                if source == "VREFT":
                    lines.append(device(f"XD{tag}", node, on_low, "VREFT", "VDD", PFET, 1.0 * driver_size))
                else:
                    lines.append(device(f"XD{tag}", node, on_high, "VREFB", "VSS", NFET, 0.5 * driver_size))
                continue
            if side == "m" and kind in ("buf", "inv"):
                # M-side plates wait for drive_en like the tri-state P side. In test
                # mode UP and DN leave the logic with the sampling edge, and an
                # ungated plate moved charge into VCMT before the top plates opened.
                cell = {"buf": "and2_1", "inv": "nand2_1"}[kind]
                source = f"{source} drive_en"
            else:
                cell = {"buf": "buf_1", "inv": "inv_1", "nor": "nor2_1"}[kind]
            lines.append(f"XB{tag} {source} VSS VSS VDD VDD {control} sky130_fd_sc_hd__{cell}")
            if side == "p":
                lines.append(f"XD{tag} {node} {control} drive_en drive_enb VREFT VREFB VDD VSS cdac_driver size={driver_size:g}")
            else:
                # The PMOS has 4.4 times the on-resistance of an NMOS of equal
                # width at tt, so the NMOS is narrowed until the two paths match.
                pull = max(1.0 * driver_size, PULL_RATIO * PUSH_MIN)
                lines.append(device(f"XDU{tag}", node, control, "VREFT", "VDD", PFET, round(pull, 2)))
                lines.append(device(f"XDL{tag}", node, control, "VREFB", "VSS", NFET, round(pull / PULL_RATIO, 2)))
        lines.append("")
    return lines


def half_units():
    """Unit cells of each half capacitor of one side, and of C0A and C0B,
    largest first."""
    return {f"{name}{half}": units or 1 for name, units, _, _ in ARRAY for half in (["a", "b"] if units else [""])}


def bottom_nets(side):
    """Bottom-plate nets of one side, largest first, as the array's ports."""
    return [f"{side}_{name}" for name in half_units()]


RULE = "* " + "-" * 76


def opening(file, description, name, ports, breaks):
    """Banner and .subckt line of a generated file, the ports broken after
    each index in breaks."""
    edges = [0, *breaks, len(ports)]
    groups = [" ".join(ports[start:end]) for start, end in zip(edges, edges[1:])]
    return [RULE, f"* {file}    {description}", RULE,
            "* Generated by scripts/cdac_netlist.py; edit the script, not this file.", "",
            f".subckt {name} " + groups[0], *["+ " + group for group in groups[1:]], ""]


def array_netlist():
    rule = RULE
    ports = ["vdacp", "vdacm", *bottom_nets("p"), *bottom_nets("m"), "VSS"]
    lines = [
        *opening("cdac_array.spice", "unit capacitors of both CDAC sides", "cdac_array", ports, (2, 22, 42)),
        "* Each half is one instance of its unit count, because the kit's mult",
        "* scales the mismatch of the sum and m sets the count.",
    ]
    for side, top in (("p", "vdacp"), ("m", "vdacm")):
        lines += ["", rule, f"* {side.upper()} side", rule, ""]
        for name, units, _, _ in ARRAY:
            cells = units or 1
            for half in (["a", "b"] if units else [""]):
                tag = f"{side}{name}{half}".upper()
                lines.append(f"XC{tag} {top} {side}_{name}{half} sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult={cells} m={cells}")
        lines.append("* Cx sets the attenuation from a bottom plate to the comparator near 0.5.")
        lines.append(f"XCX{side.upper()} {top} VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult={CX_UNITS} m={CX_UNITS}")
    lines += ["", ".ends cdac_array"]
    return "\n".join(lines) + "\n"


def netlist():
    rule = RULE
    ports = ["vin", "vdacp", "vdacm", "vcmt", "top_on", "top_onb", "bottom_on", "drive_en", "drive_enb", "boost"]
    ports += [f"up{bit}" for bit in BITS] + [f"dn{bit}" for bit in BITS] + ["VREFT", "VREFB", "VDD", "VSS"]
    lines = [
        *opening("cdac.spice", "split CDAC with CBOOST, drivers and switches", "cdac", ports, (10, 19, 28)),
        rule,
        "* Top plates",
        rule,
        "",
        "XARRAY vdacp vdacm " + " ".join(bottom_nets("p")[:9]),
        "+ " + " ".join(bottom_nets("p")[9:]),
        "+ " + " ".join(bottom_nets("m")[:9]),
        "+ " + " ".join(bottom_nets("m")[9:]) + " VSS cdac_array",
        f"CWP vdacp VSS {TOP_RUN_FF:g}f ; estimated run from the array to the comparator and switches",
        f"CWM vdacm VSS {TOP_RUN_FF:g}f ; estimated run from the array to the comparator and switches",
        f"XTP vcmt vdacp top_on top_onb VDD VSS sample_switch size={TOP_SWITCH_SIZE}",
        f"XTM vcmt vdacm top_on top_onb VDD VSS sample_switch size={TOP_SWITCH_SIZE}",
        "* The bootstrap loads the driven side of a switch, so the short is two",
        "* halves facing opposite ways. One switch facing P put 0.5 LSB to 1.5 LSB",
        "* of offset into every code.",
        f"XTS vdacp vdacm top_on top_onb VDD VSS sample_switch size={SHORT_SWITCH_SIZE}",
        f"XTR vdacm vdacp top_on top_onb VDD VSS sample_switch size={SHORT_SWITCH_SIZE}",
        "",
        rule,
        "* P array, bottom plates on VIN while tracking",
        rule,
        "",
        "* One bootstrap drives every pass NMOS gate and the pass PMOS gates,",
        "* both with slow closing edges that keep the top-plate excursion small.",
        "XBOOT vin bottom_on vin_gate bottom_onb VDD VSS sample_boost",
        f"CWG vin_gate VSS {GATE_WIRE_FF:g}f ; estimated wiring, twenty pass gates",
        f"CWO bottom_onb VSS {ONB_WIRE_FF:g}f ; estimated wiring, twenty pass gates",
        "",
        *side_lines("p"),
        rule,
        "* M array, halves at VREFT and VREFB while tracking",
        rule,
        "",
        *side_lines("m"),
        ".ends cdac",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "circuits")
    (folder / "cdac.spice").write_text(netlist())
    (folder / "cdac_array.spice").write_text(array_netlist())
