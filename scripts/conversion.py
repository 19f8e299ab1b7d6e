#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# conversion.py    figures of one whole-circuit conversion
# ----------------------------------------------------------------------------
"""Reads the waveforms that the conversion benches write and prints the figures
of the last conversion in the record, or of every one, as 'name = value' lines.

    conversion.py convert [FILE]               code, timing, common mode, settling, DEC lead
    conversion.py ramp [FILE]                  code error against the ideal code
    conversion.py series LABEL,LABEL [FILE]    code and error of every conversion

The ideal code is floor(1024 VIN / VDD), clipped to 0 and 1023. VDD and the
input fraction come from SIGNOFF_VDD and SIGNOFF_VIN_FRAC, except in series,
where VIN is read from the record at each sampling edge."""

import math
import os
import sys
from pathlib import Path

import numpy as np

BITS = 10
SIGNALS = ["ex_clk", "done", "valid", "dec", "clkc_req", "xcore.clk", "xcore.vdacp", "xcore.vdacm", "vcmt"]
DOUT = [f"dout{bit}" for bit in range(BITS - 1, -1, -1)]
CONTROLS = ["boost"] + [f"up{bit}" for bit in range(BITS - 2, -1, -1)] + [f"dn{bit}" for bit in range(BITS - 2, -1, -1)]
# Top plates are read this long before the clock edge, ahead of any kickback.
LOOK_BACK = 0.2e-9
# DOUT is read this long after DONE rises; both leave the logic together.
DOUT_DELAY = 0.5e-9


class MeasureError(Exception):
    """The record can't give the figure: a missing signal, an unread file, too few edges."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def load(path):
    """{signal: samples} from a wrdata file with a header, names in lower case.

    A wrdata of every vector repeats the time column, and the repeat is the
    same as the first."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    names = [name[2:-1] if name.startswith("v(") else name for name in lines[0].lower().split()]
    if not names or names[0] != "time":
        raise MeasureError(f"{path} has no header line starting with 'time'")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path} holds a line that is not numbers ({error})") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(names):
        raise MeasureError(f"{path} does not hold {len(names)} columns of samples")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path} has time running backwards")
    return dict(zip(names, table.T))


def need(data, names):
    missing = [name for name in names if name not in data]
    if missing:
        raise MeasureError("the record lacks " + ", ".join(missing))


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

def crossings(time, values, level, rising):
    """Times where the samples cross level in the given direction, interpolated."""
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, values, when):
    return float(np.interp(when, time, values))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def sampling_edges(data, vdd):
    edges = crossings(data["time"], data["ex_clk"], vdd / 2, rising=True)
    if len(edges) == 0:
        raise MeasureError("EX_CLK never rises")
    return edges


def finish(data, vdd, start, before=math.inf):
    """The DONE rise that ends the conversion begun at start, or None."""
    finished = crossings(data["time"], data["done"], vdd / 2, rising=True)
    finished = finished[(finished > start) & (finished < before)]
    return finished[0] if len(finished) else None


def read_code(data, vdd, end):
    return sum(1 << weight for weight, name in zip(range(BITS - 1, -1, -1), DOUT)
               if value_at(data["time"], data[name], end + DOUT_DELAY) > vdd / 2)


def dec_leads(time, dec, clocks, decisions, half, end):
    """Time from DEC's last change to the VALID rise of each decision that
    changes DEC, negative where DEC moves after VALID.

    A decision runs from its comparator clock to the next one. A decision that
    repeats the previous bit leaves DEC still and gives no lead."""
    changes = np.sort(np.concatenate([crossings(time, dec, half, rising) for rising in (True, False)]))
    leads = []
    for valid in decisions:
        earlier, later = clocks[clocks < valid], clocks[clocks > valid]
        begin = earlier[-1] if len(earlier) else -math.inf
        finish = later[0] if len(later) else end
        moved = changes[(changes > begin) & (changes < finish)]
        if len(moved):
            leads.append(valid - moved[-1])
    return leads


def analyse(data, vdd):
    """Figures of the conversion that starts at the last EX_CLK rising edge."""
    need(data, ["time", *SIGNALS, *DOUT, *CONTROLS])
    time, half = data["time"], vdd / 2
    start = sampling_edges(data, vdd)[-1]

    # A conversion that never ends is the circuit's failure, not the record's:
    # its code and time are left out, so that their rows count as missed.
    end = finish(data, vdd, start)
    complete = end is not None
    if not complete:
        end = time[-1]

    def within(edges):
        return edges[(edges > start) & (edges < end)]

    clocks = within(crossings(time, data["xcore.clk"], half, rising=True))
    decisions = within(crossings(time, data["valid"], half, rising=True))
    updates = np.sort(np.concatenate([crossings(time, data[name], half, rising)
                                      for name in CONTROLS for rising in (True, False)]))
    updates = within(updates)
    if len(clocks) == 0:
        raise MeasureError("the comparator is never clocked in the conversion")

    common = [(value_at(time, data["xcore.vdacp"], edge - LOOK_BACK) + value_at(time, data["xcore.vdacm"], edge - LOOK_BACK)) / 2
              for edge in clocks]
    deviation = max(abs(level - half) / vdd for level in common)

    # Settling runs from the last change of a capacitor control at the core's
    # pins to the next comparator clock.
    settle = [edge - updates[updates < edge][-1] for edge in clocks if np.any(updates < edge)]

    leads = dec_leads(time, data["dec"], clocks, decisions, half, end)

    figures = {}
    if complete:
        figures["code"] = read_code(data, vdd, end)
        figures["t_conv_ns"] = (end - start) * 1e9
    else:
        print("conversion.py: DONE does not rise after the last sampling edge", file=sys.stderr)
    figures |= {
        "cm_dev_frac": deviation,
        "clock_edges": len(clocks),
        "vcmt_error_mv": abs(value_at(time, data["vcmt"], start) - half) * 1e3,
    }
    if settle:
        figures["min_settle_ns"] = min(settle) * 1e9
    if leads:
        figures["dec_lead_ns"] = min(leads) * 1e9
    else:
        print("conversion.py: DEC does not change in the conversion", file=sys.stderr)
    if len(clocks) >= 2:
        step = [value_at(time, data["xcore.vdacp"], edge - LOOK_BACK) - value_at(time, data["xcore.vdacm"], edge - LOOK_BACK)
                for edge in clocks[:2]]
        figures["attenuation"] = 4 * abs(step[1] - step[0]) / vdd
    for bit, edge in zip(range(BITS - 1, -1, -1), decisions):
        figures[f"bit{bit}_ns"] = (edge - start) * 1e9
    return figures


def series(data, vdd, labels):
    """Code, error and time of every conversion in the record, one label each.

    Each conversion is judged against the VIN of its own sampling edge. A
    conversion that has not ended by the next sampling edge is left without
    figures, as in analyse."""
    need(data, ["time", "ex_clk", "done", "vin", *DOUT])
    starts = sampling_edges(data, vdd)
    if len(starts) != len(labels):
        raise MeasureError(f"the record holds {len(starts)} sampling edges for {len(labels)} labels")
    figures = {}
    for label, start, before in zip(labels, starts, [*starts[1:], math.inf]):
        expected = ideal_code(value_at(data["time"], data["vin"], start) / vdd)
        figures[f"ideal_code_{label}"] = expected
        end = finish(data, vdd, start, before)
        if end is None:
            print(f"conversion.py: the {label} conversion does not finish", file=sys.stderr)
            continue
        code = read_code(data, vdd, end)
        figures |= {f"code_{label}": code, f"code_error_{label}_lsb": abs(code - expected),
                    f"t_conv_{label}_ns": (end - start) * 1e9}
    return figures


def ideal_code(fraction):
    return min(max(math.floor(1024 * fraction), 0), 1023)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def environment_number(name):
    word = os.environ.get(name)
    try:
        return float(word)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not set to a number") from None


def main(arguments):
    modes = {"convert": 0, "ramp": 0, "series": 1}
    if not arguments or arguments[0] not in modes or len(arguments) <= modes[arguments[0]]:
        print("usage: conversion.py convert|ramp [FILE], or series LABEL,LABEL [FILE]", file=sys.stderr)
        return 2
    mode = arguments[0]
    rest = arguments[1 + modes[mode]:]
    path = rest[0] if rest else Path(os.environ.get("SIGNOFF_DIR", ".")) / "conversion.dat"
    try:
        vdd = environment_number("SIGNOFF_VDD")
        if mode == "series":
            labels = arguments[1].split(",")
            if not all(label.isidentifier() for label in labels) or len(set(labels)) != len(labels):
                raise MeasureError(f"labels must be distinct names joined by commas, not '{arguments[1]}'")
            figures = series(load(path), vdd, labels)
        else:
            figures = analyse(load(path), vdd)
        if mode == "ramp":
            expected = ideal_code(environment_number("SIGNOFF_VIN_FRAC"))
            measured = {"ideal_code": expected}
            if "code" in figures:
                measured |= {"code": figures["code"], "code_error_lsb": abs(figures["code"] - expected)}
            figures = measured
    except MeasureError as error:
        print(f"conversion.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
