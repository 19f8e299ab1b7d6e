#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_linearity.py    DNL, INL and ENOB of the fitted model
# ----------------------------------------------------------------------------
"""Fits the model on the corner and mismatch sample of the signoff run, then
converts a slow ramp for the code density and a coherent sine for the
spectrum, and prints dnl_lsb, inl_lsb and enob_bits from scripts/linearity.py.

    model_linearity.py

Runs as a signoff command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_SEED). The codes, the parameter file and
the records of DNL and INL per code and of the spectrum stay in SIGNOFF_DIR."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_fit
import model_run

ROOT = model_fit.ROOT
HITS_PER_CODE = 18

# The ramp must reach both end codes on every sample. The core's own
# comparator offset moves them by 3.4 LSB on sample 9 at tt, so the ramp
# runs 8 LSB past each end.
OVERRANGE_LSB = 8

SINE_CYCLES = 1987
SINE_POINTS = 4096
SINE_DBFS = -0.5


def ramp_points():
    return HITS_PER_CODE * (1024 + 2 * OVERRANGE_LSB) + 1


def measure(mode, codes, record, extra=()):
    """Figures that scripts/linearity.py prints for a file of codes."""
    result = subprocess.run([sys.executable, str(ROOT / "scripts/linearity.py"), mode, str(codes), *extra,
                             "--record", str(record)], capture_output=True, text=True)
    if result.returncode != 0:
        raise model_fit.FitError(f"linearity.py {mode} failed: {result.stderr.strip()}")
    figures, _ = model_fit.read_figures(result.stdout)
    return figures


def main():
    try:
        header, netlist, folder, vdd, temp = model_fit.run_conditions()
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)

        # Fit on this sample
        parameters, sources, derived, cpu = model_fit.fit(header, netlist, folder / "fit", vdd, temp)
        label = os.environ.get("SIGNOFF_CORNER", "") + (f", mismatch seed {os.environ['SIGNOFF_SEED']}"
                                                         if os.environ.get("SIGNOFF_SEED") else "")
        params = folder / "model.params"
        params.write_text(model_fit.params_text(parameters, sources, derived, f"{label}, {vdd:g} V, {temp:g} C"))

        # Code density on a slow ramp past both ends
        lsb = vdd / 1024
        levels = model_run.ramp_levels(-OVERRANGE_LSB * lsb, vdd + OVERRANGE_LSB * lsb, ramp_points())
        model_run.run(params, seed, vdd, folder / "ramp_codes.txt", folder / "model", levels=levels)
        static = measure("density", folder / "ramp_codes.txt", folder / "density.txt")

        # Coherent sine
        model_run.run(params, seed, vdd, folder / "sine_codes.txt", folder / "model",
                      sine=(SINE_CYCLES, SINE_POINTS, SINE_DBFS))
        dynamic = measure("spectrum", folder / "sine_codes.txt", folder / "spectrum.txt",
                          extra=("--cycles", str(SINE_CYCLES)))
    except (model_fit.FitError, model_run.RunError) as error:
        print(f"model_linearity.py: {error}", file=sys.stderr)
        return 1

    figures = {}
    for source, names in ((static, ["dnl_lsb", "inl_lsb"]), (dynamic, ["enob_bits", "sinad_db"])):
        missing = [name for name in names if name not in source]
        if missing:
            print(f"model_linearity.py: linearity.py printed no {', '.join(missing)}", file=sys.stderr)
            return 1
        figures |= {name: source[name] for name in names}
    figures["fit_cpu_s"] = sum(cpu.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
