#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# array_dnl.py    DNL and top-plate figures of the CDAC array
# ----------------------------------------------------------------------------
"""Reads the capacitances that benches/cdac_array.sp prints and prints the
array's figures as 'name = value' lines.

    array_dnl.py [LOG]                  (default $SIGNOFF_DIR/run.log)

dnl_lsb is the largest |DNL| over codes 1 to 1022 of the transitions that
the model's charge equations give with these capacitors, top plates reset to
one level, no comparator offset or noise and ideal tracking."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cdac_netlist  # noqa: E402

BITS = 10
CODES = 1 << BITS
# Model order of each side's capacitors
CAPACITORS = ["boosta", "boostb", "c8a", "c8b", "c7a", "c7b", "c6a", "c6b", "c5a", "c5b",
              "c4a", "c4b", "c3a", "c3b", "c2a", "c2b", "c1a", "c1b", "c0a", "c0b"]
LINE = re.compile(r"^cap_(\w+)_(p|m|total)_ff = (\S+)\s*$")


class MeasureError(Exception):
    """The log can't give the figures: a missing, repeated, failed or garbled capacitance."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def expected_keys():
    """(net, plate) of every capacitance that the bench prints."""
    keys = [("vdacp", "total"), ("vdacp", "m"), ("vdacm", "p"), ("vdacm", "total"), ("vss", "p"), ("vss", "m")]
    for side in "pm":
        keys += [(f"{side}_{name}", plate) for name in CAPACITORS for plate in "pm"]
    return keys


def read_capacitances(text):
    """{(net, plate): fF} from the bench's output, every capacitance exactly once."""
    expected = set(expected_keys())
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        net, plate, word = match.groups()
        key = (net, plate)
        if key not in expected:
            raise MeasureError(f"unknown capacitance line: {line.strip()}")
        if key in found:
            raise MeasureError(f"cap_{net}_{plate}_ff is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"cap_{net}_{plate}_ff is '{word}', not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"cap_{net}_{plate}_ff is {word}")
        found[key] = value
    missing = [f"cap_{net}_{plate}_ff" for net, plate in expected_keys() if (net, plate) not in found]
    if missing:
        raise MeasureError(f"the log gives no {', '.join(missing[:4])}"
                           + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return found


def sides(capacitances):
    """Each side's capacitors to its own top plate in model order, and its total."""
    result = {}
    for side in "pm":
        caps = [capacitances[(f"{side}_{name}", side)] for name in CAPACITORS]
        total = capacitances[(f"vdac{side}", "total")]
        if min(caps) <= 0 or total <= sum(caps):
            raise MeasureError(f"the {side.upper()} side's capacitances are not those of an array "
                               f"(smallest {min(caps):g} fF, total {total:g} fF against {sum(caps):g} fF of array)")
        result[side] = (caps, total)
    return result


# ----------------------------------------------------------------------------
# Transitions
# ----------------------------------------------------------------------------

def test_state(code):
    """UP[8:0], DN[8:0] and BOOST of the test-mode state that decides the
    transition into code: capacitor j follows bit j + 1 down to the code's
    lowest set bit, and the rest stay mid."""
    lowest = (code & -code).bit_length() - 1
    kept = [lowest <= j for j in range(9)]
    up = [kept[j] and bool(code >> (j + 1) & 1) for j in range(9)]
    dn = [kept[j] and not code >> (j + 1) & 1 for j in range(9)]
    boost = bool(code >> 9 & 1) and lowest < 9
    return up, dn, boost


def on_reference(caps, raised, lowered, boost):
    """Capacitance on VREFT, as reft_p (raised = UP) or reft_m (raised = DN)
    of the model: BOOST A always, BOOST B with BOOST, C0A when raised[0],
    each pair of C8..C1 both halves when raised, its A half when mid."""
    total = caps[0] + (caps[1] if boost else 0.0) + (caps[18] if raised[0] else 0.0)
    for j in range(8, 0, -1):
        a = 2 * (9 - j)
        if raised[j]:
            total += caps[a] + caps[a + 1]
        elif not lowered[j]:
            total += caps[a]
    return total


def transitions(caps_p, total_p, caps_m, total_m):
    """VIN at the transition into each code 1 to 1023, in units of VDD, where
    plate_p equals plate_m:
    (reft_p - VIN array_p) / total_p = (reft_m - sampled_reft_m) / total_m."""
    array_p = sum(caps_p)
    sampled_m = caps_m[0] + caps_m[18] + sum(caps_m[2 * (9 - j)] for j in range(8, 0, -1))
    levels = []
    for code in range(1, CODES):
        up, dn, boost = test_state(code)
        reft_p = on_reference(caps_p, up, dn, boost)
        reft_m = on_reference(caps_m, dn, up, boost)
        levels.append((reft_p - total_p / total_m * (reft_m - sampled_m)) / array_p)
    return levels


def dnl(levels):
    """DNL of codes 1 to 1022 from the transitions into codes 1 to 1023."""
    mean = (levels[-1] - levels[0]) / (CODES - 2)
    if mean <= 0:
        raise MeasureError("the last transition does not lie above the first")
    return [(upper - lower) / mean - 1.0 for lower, upper in zip(levels, levels[1:])]


def worst(values):
    """Index of the value of largest magnitude, the first of equals."""
    if not values:
        raise MeasureError("no values to take the worst of")
    return max(range(len(values)), key=lambda index: abs(values[index]))


# ----------------------------------------------------------------------------
# Couplings
# ----------------------------------------------------------------------------

def unit_counts():
    """Unit cells of each capacitor in model order."""
    counts = cdac_netlist.half_units()
    return [counts[name] for name in CAPACITORS]


def coupling_below_bit(capacitances):
    """(largest |sum| in units, its side and bit) over C8..C1 of each side, of
    what the nets below the bit carry to their top plate beyond their units.
    The unit is the median of capacitance per unit over the bottom-plate nets,
    so the figure is an estimate of the part that is not proportional."""
    units = unit_counts()
    per_unit = sorted(capacitances[(f"{side}_{name}", side)] / count
                      for side in "pm" for name, count in zip(CAPACITORS, units))
    middle = len(per_unit) // 2
    unit = (per_unit[middle - 1] + per_unit[middle]) / 2
    sums, places = [], []
    for side in "pm":
        extra = [capacitances[(f"{side}_{name}", side)] - count * unit for name, count in zip(CAPACITORS, units)]
        for bit in range(8, 0, -1):
            sums.append(sum(extra[2 * (9 - bit) + 2:]) / unit)
            places.append((side, bit))
    index = worst(sums)
    return (abs(sums[index]), *places[index]), unit


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(capacitances):
    both = sides(capacitances)
    caps_p, total_p = both["p"]
    caps_m, total_m = both["m"]
    steps = dnl(transitions(caps_p, total_p, caps_m, total_m))
    worst_code = worst(steps)
    (coupling, _, coupling_bit), unit = coupling_below_bit(capacitances)
    return {
        "dnl_lsb": abs(steps[worst_code]),
        "dnl_code": worst_code + 1,
        "total_p_ff": total_p,
        "total_m_ff": total_m,
        "total_difference_ff": total_p - total_m,
        "attenuation_p": sum(caps_p) / total_p,
        "attenuation_m": sum(caps_m) / total_m,
        "coupling_below_bit_units": coupling,
        "coupling_bit": coupling_bit,
        "unit_ff": unit,
    }


def main(arguments):
    if len(arguments) > 1:
        print("usage: array_dnl.py [LOG]", file=sys.stderr)
        return 2
    if arguments:
        path = Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("array_dnl.py: no LOG given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        try:
            text = path.read_text()
        except OSError as error:
            raise MeasureError(f"can't read {path}: {error.strerror}") from None
        values = figures(read_capacitances(text))
    except MeasureError as error:
        print(f"array_dnl.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
