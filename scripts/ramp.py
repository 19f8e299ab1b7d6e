#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ramp.py    one ramp input on transistors and on the model
# ----------------------------------------------------------------------------
"""Converts VIN = SIGNOFF_VIN_FRAC x VDD once on the whole circuit
(benches/ramp.sp) and once on the model fitted at the same corner, and prints
the code error of the circuit and the difference between the two codes.

    ramp.py

Runs as a signoff command bench, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_VIN_FRAC. Exits non-zero
when a simulation fails or a code is missing."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import conversion
import model_fit
import model_run

ROOT = model_fit.ROOT
MODEL_SEED = 1


def transistor_code(header, netlist, folder, vdd, fraction):
    text = model_fit.compose(ROOT / "benches/ramp.sp", header, netlist,
                             overrides={"vdd": f"{vdd:.12g}", "vin_frac": f"{fraction:.12g}"})
    figures, _, cpu = model_fit.run_deck("ramp", text, folder)
    record = conversion.analyse(conversion.load(folder / "conversion.dat"), vdd)
    if "code" not in record:
        raise model_fit.FitError("the transistor conversion did not finish")
    return record, cpu


def main():
    try:
        header, netlist, folder, vdd, temp = model_fit.run_conditions()
        try:
            fraction = float(model_fit.environment("SIGNOFF_VIN_FRAC"))
        except ValueError:
            raise model_fit.FitError("SIGNOFF_VIN_FRAC must be a number") from None

        # Transistors
        record, transistor_cpu = transistor_code(header, netlist, folder / "transistor", vdd, fraction)

        # Model, fitted at the same corner
        parameters, sources, derived, fit_cpu = model_fit.fit(header, netlist, folder / "fit", vdd, temp)
        params = folder / "model.params"
        params.write_text(model_fit.params_text(parameters, sources, derived, os.environ.get("SIGNOFF_CORNER", "")
                                                + f", {vdd:g} V, {temp:g} C"))
        model = model_run.run(params, MODEL_SEED, vdd, folder / "model_codes.txt", folder / "model",
                              levels=[fraction * vdd], times=folder / "model_times.txt")[0]
        try:
            model_time = float((folder / "model_times.txt").read_text().split()[0])
        except (OSError, ValueError, IndexError):
            raise model_run.RunError("the model wrote no conversion time") from None
    except (model_fit.FitError, model_run.RunError, conversion.MeasureError) as error:
        print(f"ramp.py: {error}", file=sys.stderr)
        return 1

    expected = conversion.ideal_code(fraction)
    figures = {"ideal_code": expected, "code": record["code"], "model_code": model,
               "code_error_lsb": abs(record["code"] - expected), "model_diff_lsb": abs(model - record["code"]),
               "t_conv_ns": record["t_conv_ns"], "model_t_conv_ns": model_time, "transistor_cpu_s": transistor_cpu,
               "fit_cpu_s": sum(fit_cpu.values())}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
