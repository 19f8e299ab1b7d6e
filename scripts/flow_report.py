#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_report.py    figures of the logic's flow run
# ----------------------------------------------------------------------------
"""Reads a run of flow/run.sh and prints its figures as 'name = value' lines.

    flow_report.py RUN                       figures of the run in folder RUN
    flow_report.py RUN --bridge FILE         also writes the logic delay as a
                                             SPICE parameter for d_cosim

Any report that is missing or can't be read stops the script with exit 1."""

import argparse
import hashlib
import re
import sys
from pathlib import Path

CORE_OUTPUTS = ["sample", "clkc_req", "boost"] + [f"{bus}[{bit}]" for bus in ("up", "dn") for bit in range(9)]
STAGES = "results/sky130hd/sar_logic/base"
LOGS = "logs/sky130hd/sar_logic/base"

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
# An instance pin of a full path report: delay, time, edge, pin, cell
PATH_POINT = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+[\^v]\s+(\S+)\s+\((\S+)\)\s*$")


class ReportError(Exception):
    """A report is missing, or lacks a section or a line that a figure needs."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}") from None


def sections(text, name="report"):
    """{title: body} of the '=== title' sections that timing.tcl prints."""
    found = {}
    title = None
    for line in text.splitlines():
        if line.startswith("=== "):
            title = line[4:].strip()
            if title in found:
                raise ReportError(f"{name} holds the section '{title}' twice")
            found[title] = []
        elif title is not None:
            found[title].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


def section(found, title, name="report"):
    if title not in found:
        raise ReportError(f"{name} has no section '{title}'")
    return found[title]


def single(pattern, text, what):
    """The one number that pattern captures in text."""
    matches = re.findall(pattern, text, re.MULTILINE)
    if len(matches) != 1:
        raise ReportError(f"expected one {what}, found {len(matches)}")
    return float(matches[0])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def worst_slack(text, check):
    """Worst slack in ns of report_worst_slack -max or -min."""
    return single(rf"^worst slack {check} ({NUMBER})\s*$", text, f"'worst slack {check}' line")


def path_points(text):
    """{pin: delay} of the instance pins of the launch side of one path report.

    The capture clock is left out, because it takes the opposite derate."""
    points = {}
    for line in text.splitlines():
        if "data arrival time" in line:
            break
        match = PATH_POINT.match(line)
        if match and match.group(4) not in ("in", "out"):
            if match.group(3) in points:
                raise ReportError(f"a path report passes {match.group(3)} twice before its arrival")
            points[match.group(3)] = float(match.group(1))
    if not points:
        raise ReportError("a path report holds no instance pins before its arrival")
    return points


def derate_ratio(derated, plain):
    """Ratio of the summed pin delays of one path with and without derate."""
    with_derate = path_points(derated)
    without = path_points(plain)
    if with_derate.keys() != without.keys():
        raise ReportError("the path with derate and the path without it pass different pins")
    total_with = sum(with_derate.values())
    total_without = sum(without.values())
    if total_without <= 0:
        raise ReportError("the path without derate has no delay")
    return total_with / total_without


def derate_pct(found):
    """Smallest derate of the late and early paths, in percent.

    The figure is rounded to 0.01 %, because the printed pin delays carry a
    rounding error of a few ppm."""
    late = derate_ratio(section(found, "late derated"), section(found, "late plain")) - 1
    early = 1 - derate_ratio(section(found, "early derated"), section(found, "early plain"))
    return round(100 * min(late, early), 2)


def output_delays(text):
    """[(port, ns)] from the 'Actual Delay' column of report_checks -format end."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 5 and words[1] == "(output)":
            try:
                rows.append((words[0], float(words[3])))
            except ValueError:
                raise ReportError(f"unreadable delay in '{line.strip()}'") from None
    return rows


def logic_delay(text):
    """(port, ns): the slowest control of the analog core after its clock edge,
    which every control of the core must appear in."""
    delays = {}
    for port, delay in output_delays(text):
        delays[port] = max(delays.get(port, float("-inf")), delay)
    missing = [port for port in CORE_OUTPUTS if port not in delays]
    if missing:
        raise ReportError(f"the logic delay report lacks {', '.join(missing)}")
    port = max(CORE_OUTPUTS, key=lambda name: delays[name])
    return port, delays[port]


def request_delay(text):
    """ns from the VALID pin to CLKC_REQ, from report_checks -format end."""
    delays = [delay for port, delay in output_delays(text) if port == "clkc_req"]
    if not delays:
        raise ReportError("the request delay report has no clkc_req row")
    if len(delays) > 1:
        raise ReportError("the request delay report holds two clkc_req rows")
    return delays[0]


def antenna_violations(text):
    return int(single(r"Found (\d+) net violations", text, "antenna net count"))


def drc_violations(route_log):
    """Detailed-route DRC count after the last iteration."""
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ReportError("the route log holds no violation count")
    if "Total wire length" not in route_log:
        raise ReportError("the route log ends before detailed routing finished")
    return int(counts[-1])


def power_watts(text):
    """Total of report_power, in W."""
    line = re.search(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+", text, re.MULTILINE)
    if not line:
        raise ReportError("the power report has no Total line")
    return float(line.group(4))


def design_cells(report_log):
    """(area um2, standard cells other than fill and tap) of the final design."""
    area = single(rf"^Design area ({NUMBER}) um\^2", report_log, "design area")
    counts = {}
    for kind in ("Total", "Fill cell", "Tap cell"):
        match = re.search(rf"^\s+{kind}\s+(\d+)\s+{NUMBER}\s*$", report_log, re.MULTILINE)
        if not match:
            raise ReportError(f"the cell report has no '{kind}' line")
        counts[kind] = int(match.group(1))
    return area, counts["Total"] - counts["Fill cell"] - counts["Tap cell"]


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def figures(run):
    run = Path(run)
    slow = sections(read(run / "timing/slow.rpt"), "slow.rpt")
    fast = sections(read(run / "timing/fast.rpt"), "fast.rpt")
    typical = sections(read(run / "timing/typical.rpt"), "typical.rpt")
    port, delay = logic_delay(section(slow, "logic delay"))
    area, cells = design_cells(read(run / LOGS / "6_report.log"))
    activity = [title for title in typical if title.startswith("activity ")]
    if len(activity) != 1:
        raise ReportError("typical.rpt does not state its switching activity")
    return {
        "setup_slack_slow_ns": worst_slack(section(slow, "setup"), "max"),
        "hold_slack_slow_ns": worst_slack(section(slow, "hold"), "min"),
        "setup_slack_fast_ns": worst_slack(section(fast, "setup"), "max"),
        "hold_slack_fast_ns": worst_slack(section(fast, "hold"), "min"),
        "derate_pct": min(derate_pct(slow), derate_pct(fast)),
        "route_violations": drc_violations(read(run / LOGS / "5_2_route.log")) + antenna_violations(section(slow, "antenna")),
        "logic_power_uw": 1e6 * power_watts(section(typical, "power")),
        "logic_delay_slow_ns": delay,
        "request_delay_slow_ns": request_delay(section(slow, "request delay")),
        "design_area_um2": area,
        "cells": cells,
    }, port, activity[0][len("activity "):]


def bridge(path, delay_ns, request_ns, run):
    """SPICE parameter file of the logic delays, for the d_cosim model."""
    odb = Path(run) / STAGES / "6_final.odb"
    try:
        digest = hashlib.sha1(odb.read_bytes()).hexdigest()[:12]
    except OSError as error:
        raise ReportError(f"can't read {odb}: {error.strerror}") from None
    name = Path(path).name
    Path(path).write_text(
        "* " + "-" * 76 + "\n"
        f"* {name}    logic delays of the d_cosim bridges\n"
        "* " + "-" * 76 + "\n"
        "* Generated by scripts/flow_report.py from the flow run of flow/run.sh in\n"
        f"* {run}, routed design 6_final.odb with sha1 {digest}. Slowest control of\n"
        "* the analog core after its EX_CLK or VALID edge, and the VALID pin to\n"
        "* CLKC_REQ, slow corner, 5 % derate.\n"
        "\n"
        f".param logic_delay   = {delay_ns:.3f}n\n"
        f".param request_delay = {request_ns:.3f}n\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", help="folder of a flow/run.sh run")
    parser.add_argument("--bridge", help="SPICE file to write the logic delay into")
    options = parser.parse_args(argv)

    try:
        values, port, activity = figures(options.run)
        if options.bridge:
            bridge(options.bridge, values["logic_delay_slow_ns"], values["request_delay_slow_ns"], options.run)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    # Power assumes the activity that timing.tcl set and states.
    print(f"logic_power_uw assumes {activity}")
    print(f"logic_delay_slow_ns is the delay to {port}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
