#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_run.py    builds and runs the real-number model
# ----------------------------------------------------------------------------
"""Converts a list of inputs, a ramp or a coherent sine with the model and
writes one code per line.

    model_run.py --params FILE --seed N --vdd V --codes FILE --levels FILE
    model_run.py ... --ramp START STOP POINTS          (volts)
    model_run.py ... --sine CYCLES POINTS DBFS         (about VDD/2)

The model is compiled with Icarus into --work (build/model/sim unless given)."""

import argparse
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/annex_dial_tb.sv", "model/annex_dial_model.sv", "rtl/sar_logic.sv"]


class RunError(Exception):
    """The model could not be built or run, or gave the wrong number of codes."""


def build(work):
    work.mkdir(parents=True, exist_ok=True)
    image = work / "annex_dial_model.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), *[str(ROOT / source) for source in SOURCES]]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError("iverilog failed:\n" + result.stdout + result.stderr)
    return image


def ramp_levels(start, stop, points):
    if points < 2:
        raise RunError("a ramp needs at least two points")
    return [start + (stop - start) * index / (points - 1) for index in range(points)]


def sine_arguments(vdd, cycles, points, dbfs):
    if points < 2 or cycles <= 0 or math.gcd(int(cycles), points) != 1 or cycles != int(cycles):
        raise RunError("a coherent sine needs a whole number of cycles prime to the point count")
    amplitude = vdd / 2 * 10 ** (dbfs / 20)
    return [f"+mode=sine", f"+points={points}", f"+cycles={int(cycles)}",
            f"+offset={vdd / 2:.12g}", f"+amplitude={amplitude:.12g}"], points


def run(params, seed, vdd, codes, work, levels=None, sine=None, times=None):
    """Runs the model and returns its codes, also written to codes. times,
    if given, names a file for the conversion times in ns."""
    if not Path(params).is_file():
        raise RunError(f"no parameter file {params}")
    work = Path(work)
    image = build(work)
    arguments = [f"+params={params}", f"+seed={int(seed)}", f"+vdd={vdd:.12g}", f"+codes={codes}"]
    if times is not None:
        arguments.append(f"+times={times}")
    if levels is not None:
        levels_file = work / "levels.txt"
        levels_file.write_text("".join(f"{level:.12g}\n" for level in levels))
        arguments += ["+mode=levels", f"+levels={levels_file}"]
        expected = len(levels)
    else:
        extra, expected = sine_arguments(vdd, *sine)
        arguments += extra
    Path(codes).unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    (work / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RunError("the model run failed:\n" + (result.stdout + result.stderr)[-2000:])
    try:
        values = [int(line) for line in Path(codes).read_text().split()]
    except (OSError, ValueError) as error:
        raise RunError(f"can't read the codes in {codes}: {error}") from None
    if len(values) != expected:
        raise RunError(f"the model gave {len(values)} codes for {expected} conversions")
    return values


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--params", required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--codes", required=True)
    parser.add_argument("--work", default=str(ROOT / "build/model/sim"))
    stimulus = parser.add_mutually_exclusive_group(required=True)
    stimulus.add_argument("--levels", help="file of VIN values in volts, one a line")
    stimulus.add_argument("--ramp", nargs=3, type=float, metavar=("START", "STOP", "POINTS"))
    stimulus.add_argument("--sine", nargs=3, type=float, metavar=("CYCLES", "POINTS", "DBFS"))
    options = parser.parse_args(arguments)
    try:
        if options.levels:
            try:
                levels = [float(word) for word in Path(options.levels).read_text().split()]
            except (OSError, ValueError) as error:
                raise RunError(f"can't read the levels in {options.levels}: {error}") from None
            run(options.params, options.seed, options.vdd, options.codes, options.work, levels=levels)
        elif options.ramp:
            start, stop, points = options.ramp
            run(options.params, options.seed, options.vdd, options.codes, options.work,
                levels=ramp_levels(start, stop, int(points)))
        else:
            cycles, points, dbfs = options.sine
            run(options.params, options.seed, options.vdd, options.codes, options.work,
                sine=(cycles, int(points), dbfs))
    except RunError as error:
        print(f"model_run.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
