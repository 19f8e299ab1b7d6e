#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_bench.py    logic testbench and reset test in Icarus
# ----------------------------------------------------------------------------
"""Compiles and runs the self-checking testbench around the real-number model
and the reset test of sar_logic in Icarus, and prints their figures as
'name = value' lines. failures adds the function checks of both runs.

    logic_bench.py [--only bench|reset] [--work DIR] [--reset-dut MODULE FILE]

The work folder is SIGNOFF_DIR when signoff runs the script, else build/logic.
--reset-dut puts another module with the ports of sar_logic under the reset
test, for checking the checker."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "rtl/sar_logic.sv"
MODEL = ROOT / "model/annex_dial_model.sv"
PARAMETERS = ROOT / "model/ideal.params"
LOGIC_BENCH = ROOT / "benches/logic/logic_tb.sv"
RESET_BENCH = ROOT / "benches/logic/reset_tb.sv"
SEED = 1

FIGURE = re.compile(r"^([a-z_]+) = (-?[0-9.]+)$")
BENCH_FIGURES = ["failures", "conversions_checked", "testmode_checked", "codes_covered", "done_delay_max_ns"]
RESET_FIGURES = ["reset_checks_failed", "unknown_outputs"]


class BenchError(Exception):
    """A simulation that did not run to its figures."""


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on the PATH")
    return path


def run(command, log, what):
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    log.write_text(f"$ {' '.join(map(str, command))}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise BenchError(f"{what} exited with {result.returncode}, see {log}\n{tail}")
    return result.stdout


def simulate(name, sources, top, work, plusargs=(), defines=()):
    """Figures printed by one compiled and run testbench."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source} is missing")
    image = work / f"{name}.vvp"
    run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", image,
         *[f"-D{define}" for define in defines], *sources],
        work / f"{name}.compile.log", f"iverilog on {name}")
    output = run([tool("vvp"), "-n", image, *plusargs], work / f"{name}.log", f"vvp on {name}")
    for line in output.splitlines():
        if line.startswith(("logic_tb:", "reset_tb:")):
            print(line, file=sys.stderr)
    return {match[1]: float(match[2]) for match in map(FIGURE.match, output.splitlines()) if match}


def need(figures, names, name):
    missing = [figure for figure in names if figure not in figures]
    if missing:
        raise BenchError(f"{name} printed no {', '.join(missing)}, see its log")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def parse(arguments):
    parser = argparse.ArgumentParser(prog="logic_bench.py", description="logic testbench and reset test in Icarus")
    parser.add_argument("--only", choices=["bench", "reset"])
    parser.add_argument("--work", type=Path)
    parser.add_argument("--reset-dut", nargs=2, metavar=("MODULE", "FILE"))
    return parser.parse_args(arguments)


def main(arguments):
    options = parse(arguments)
    work = options.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        if options.only != "reset":
            bench = simulate("logic_tb", [LOGIC_BENCH, MODEL, LOGIC], "logic_tb", work,
                             plusargs=[f"+params={PARAMETERS}", f"+seed={SEED}"])
            need(bench, BENCH_FIGURES, "logic_tb")
            figures |= bench

        if options.only != "bench":
            sources, defines = [RESET_BENCH, LOGIC], []
            if options.reset_dut:
                module, path = options.reset_dut
                sources.append(Path(path).resolve())
                defines.append(f"RESET_DUT={module}")
            reset = simulate("reset_tb", sources, "reset_tb", work, defines=defines)
            need(reset, RESET_FIGURES, "reset_tb")
            figures |= reset
    except BenchError as error:
        print(f"logic_bench.py: {error}", file=sys.stderr)
        return 1

    if options.only is None:
        figures["failures"] += figures["reset_checks_failed"]
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
