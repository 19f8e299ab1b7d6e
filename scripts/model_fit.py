#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_fit.py    fits the model's parameters from the block benches
# ----------------------------------------------------------------------------
"""Runs the benches that the model takes its parameters from, at the corner
and mismatch sample of the signoff run that calls it, and writes the
parameter file of the model. On a mismatch sample the offsets and
capacitors come from the whole circuit's own instance, and the block benches
run without mismatch.

    model_fit.py --params FILE [--work DIR]

SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_TEMP and
SPICE_USERINIT_DIR must be set, as signoff sets them for a command bench. A parameter that its bench does not give stops the fit."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
CAPACITORS = ["boosta", "boostb", "c8a", "c8b", "c7a", "c7b", "c6a", "c6b", "c5a", "c5b",
              "c4a", "c4b", "c3a", "c3b", "c2a", "c2b", "c1a", "c1b", "c0a", "c0b"]
NO_MISMATCH = {"MC_MM_SWITCH": 0}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FitError(Exception):
    """A bench failed or did not give a parameter."""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def inline(path, local):
    """The lines of a netlist file with its includes written out, each
    resolved from the folder of the file that names it. Includes named in
    local stay as they are, relative to the run folder."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and match.group(1) not in local:
            lines += inline((Path(path).parent / match.group(1)).resolve(), local)
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def compose(deck, header, netlist, local=(), overrides=None, control=()):
    """The run deck: the bench's title, the corner's header and cells, then
    the bench with its includes written out. overrides are .param lines put
    last, so that they win over the bench's own defaults, and control is a
    second control block that runs after the bench's own."""
    title, *body = inline(deck, local)
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    extra = [f".param {name}={value}" for name, value in (overrides or {}).items()]
    block = [".control", *control, ".endc"] if control else []
    return "\n".join([title, f".include {header}", f".include {netlist}", *body, *extra, *block, ".end"]) + "\n"


# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------

def subcircuit(netlist, name):
    """Ports and element lines of one subcircuit of a netlist file, with
    continuation lines joined."""
    try:
        text = Path(netlist).read_text()
    except OSError:
        raise FitError(f"can't read the netlist {netlist}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, body = None, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if ports is None:
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
                ports = [word for word in words[2:] if "=" not in word]
        elif words[0].lower() == ".ends":
            return ports, body
        elif not words[0].startswith("*"):
            body.append(words)
    raise FitError(f"{netlist} holds no complete subcircuit {name}")


def farads(word):
    """A SPICE capacitance such as 1.2e-15 or 1.2f."""
    match = re.fullmatch(rf"({NUMBER})([a-zA-Z]*)", word)
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6}
    if not match or match.group(2).lower() not in scale:
        raise FitError(f"can't read the capacitance {word}")
    return float(match.group(1)) * scale[match.group(2).lower()]


def array_capacitors(netlist):
    """The unit instances of each printed capacitor of cdac_array, and the
    fixed coupling in fF of each bottom plate to its own top plate, from
    the schematic or the extracted layout that the run simulates. Dummies
    with both plates on VSS are left out."""
    ports, body = subcircuit(netlist, "cdac_array")
    tops = {"vdacp": "p", "vdacm": "m"}
    names = {}
    for side in "pm":
        names.update({(side, f"{side}_{name}"): side + name for name in CAPACITORS})
        names[(side, "VSS")] = "x" + side
    units = {name: [] for name in names.values()}
    coupling = {name: 0.0 for name in names.values()}
    cross = 0.0
    for words in body:
        kind = words[0][0].lower()
        if kind == "x" and "sky130_fd_pr__cap_mim_m3_1" in words:
            top, bottom = words[1], words[2]
            if top == bottom == "VSS":
                continue
            if top not in tops or (tops[top], bottom) not in names:
                raise FitError(f"cdac_array holds a unit capacitor from {top} to {bottom}")
            units[names[(tops[top], bottom)]].append(words[0].lower())
        elif kind == "c" and len(words) >= 4:
            pair = [word for word in words[1:3] if word in tops]
            if len(pair) != 1:
                continue
            other = words[2] if words[1] == pair[0] else words[1]
            name = names.get((tops[pair[0]], other))
            value = farads(words[3]) * 1e15
            if name and not name.startswith("x"):
                coupling[name] += value
            elif other not in ("VSS", *tops) and (("m" if tops[pair[0]] == "p" else "p"), other) in names:
                cross += value
        elif kind == "x":
            raise FitError(f"cdac_array holds an instance that is no unit capacitor: {' '.join(words[:4])}")
    empty = [name for name, found in units.items() if not found]
    if empty:
        raise FitError("cdac_array holds no unit capacitor of " + ", ".join(empty))
    return units, coupling, cross


def capacitor_reads(units, path):
    """A control block that prints each capacitor of the run as the sum of
    its instances' drawn values, mismatch included."""
    lines = []
    for name, instances in units.items():
        lines.append("let total = 0")
        lines += [f"let total = total + @c.{path}.{instance}.c1[capacitance]" for instance in instances]
        lines.append("let femtofarad = total * 1e15")
        lines.append(f'echo "capacitor {name} $&femtofarad"')
    return lines


def mismatch_drawn(header):
    """Whether the corner's header switches the kit's mismatch on."""
    try:
        text = Path(header).read_text()
    except OSError:
        raise FitError(f"can't read the header {header}") from None
    values = re.findall(r"^\s*\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if len(values) != 1 or values[0] not in ("0", "1"):
        raise FitError(f"{header} must set MC_MM_SWITCH to 0 or 1 once, not {values or 'never'}")
    return values[0] == "1"


def instances(path):
    """Top-level subcircuit instances of a deck in the order in which they
    expand, includes written out."""
    names, depth = [], 0
    for line in inline(path, ()):
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            depth += 1
        elif first == ".ends":
            depth -= 1
        elif depth == 0 and first.startswith("x"):
            names.append(first)
    return names


def check_expansion(deck, benches):
    """deck must expand the instances of every bench, in their order, or a
    seed gives it another mismatch instance."""
    own = instances(deck)
    for bench in benches:
        theirs = instances(bench)
        if own != theirs:
            raise FitError(f"{Path(deck).name} expands {' '.join(own) or 'nothing'} where {Path(bench).name} "
                           f"expands {' '.join(theirs) or 'nothing'}, so one seed gives them different instances")


def read_figures(text):
    """'name = number' lines and 'capacitor NAME fF' lines of an ngspice log."""
    figures, capacitors = {}, {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
            continue
        match = re.fullmatch(rf"\s*capacitor\s+(\w+)\s+({NUMBER})\s*", line)
        if match:
            capacitors[match.group(1)] = float(match.group(2))
    return figures, capacitors


def ngspice_errors(text):
    return [line for line in text.splitlines()
            if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "simulation(s) aborted" in line]


def check_spice_init():
    """ngspice must start from the .spiceinit of the signoff run, which sets
    the kit's compatibility mode and one thread. A local .spiceinit would
    take its place."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder:
        raise FitError("SPICE_USERINIT_DIR is not set, so ngspice would run without the signoff run's .spiceinit")
    try:
        init = (Path(folder) / ".spiceinit").read_text()
    except OSError:
        raise FitError(f"can't read {folder}/.spiceinit") from None
    if not re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", init, re.MULTILINE):
        raise FitError(f"{folder}/.spiceinit does not set num_threads=1")


def run_deck(name, text, folder):
    """Runs one deck in folder and returns its figures, capacitors and CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    check_spice_init()
    (folder / f"{name}.sp").write_text(text)
    before = os.times()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    after = os.times()
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    errors = ngspice_errors(log)
    if result.returncode != 0 or errors:
        raise FitError(f"{name} failed in ngspice (see {folder / name}.log): " + "; ".join(errors[:3]))
    figures, capacitors = read_figures(log)
    return figures, capacitors, cpu


def adc_timing_netlist(core):
    """adc_core without its CDAC and VCM buffer, top plates as ports."""
    lines = core.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt adc_core"))
        end = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends adc_core"))
    except StopIteration:
        raise FitError("circuits/adc_core.spice holds no adc_core subcircuit") from None
    header = [lines[start]]
    index = start + 1
    while lines[index].startswith("+"):
        header.append(lines[index])
        index += 1
    kept, dropping = [], False
    for line in lines[index:end]:
        if line.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        dropping = line.split()[:1] in (["XVCM"], ["XDAC"])
        if not dropping:
            kept.append(line)
    if not any(line.startswith("XCMP") for line in kept):
        raise FitError("circuits/adc_core.spice holds no comparator XCMP")
    header[0] = header[0].replace("adc_core", "adc_timing", 1)
    header.append("+ vdacp vdacm")
    return "\n".join(["* adc_timing, written by scripts/model_fit.py from circuits/adc_core.spice",
                      *header, *kept, ".ends adc_timing"]) + "\n"


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def seconds(word):
    match = re.fullmatch(rf"({NUMBER})([fpnum]?)s?", word.strip().lower())
    if not match:
        raise FitError(f"'{word}' is not a time")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def logic_delay_ns(bench):
    """The output delay of the d_cosim logic in the whole-circuit bench, a
    number or a .param of the files that it includes."""
    lines = inline(bench, ())
    text = "\n".join(lines)
    match = re.search(r"d_cosim\s.*\bdelay=(\S+)", text)
    if not match:
        raise FitError(f"{bench} gives the logic no delay")
    word = match.group(1)
    name = re.fullmatch(r"\{\s*(\w+)\s*\}", word)
    if name:
        values = re.findall(rf"^\s*\.param\s+{name.group(1)}\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
        if len(values) != 1:
            raise FitError(f"{bench} and its includes give the logic delay {word} {len(values)} values, not one")
        word = values[0]
    return 1e9 * seconds(word)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def need(figures, names, bench):
    missing = [name for name in names if name not in figures]
    if missing:
        raise FitError(f"{bench} gave no " + ", ".join(missing))
    return [figures[name] for name in names]


def unit_counts():
    """Unit cells of each printed capacitor, from the generator of the CDAC."""
    sys.path.insert(0, str(ROOT / "scripts"))
    import cdac_netlist
    halves = cdac_netlist.half_units()
    counts = {}
    for side in "pm":
        for name in CAPACITORS:
            counts[side + name] = halves[name]
        counts["x" + side] = cdac_netlist.CX_UNITS
    return counts


def check_counts(capacitors, bench):
    names = [f"{side}{name}" for side in "pm" for name in CAPACITORS] + ["xp", "xm"]
    missing = [name for name in names if name not in capacitors]
    if missing:
        raise FitError(f"{bench} printed no capacitor " + ", ".join(missing))
    units = unit_counts()
    per_unit = {name: capacitors[name] / units[name] for name in names}
    middle = sorted(per_unit.values())[len(names) // 2]
    strays = [name for name in names if not 0.9 * middle < per_unit[name] < 1.1 * middle]
    if middle <= 0 or strays:
        raise FitError(f"{bench} printed capacitors that do not follow their unit counts: " + ", ".join(strays))


def capacitor_parameters(capacitors, nominal, figures, vdd, bench="fit_core", coupling=None):
    """Capacitors of the run's instance, and the parasitic of each top plate
    from the step under CBOOST B of the nominal array, which fit_cdac prints
    with mismatch switched off. The drawn values must follow their unit
    counts before each bottom plate's fixed coupling to its top plate is
    added."""
    check_counts(capacitors, bench)
    check_counts(nominal, "fit_cdac")
    extra = coupling or {}
    capacitors = {name: value + extra.get(name, 0.0) for name, value in capacitors.items()}
    nominal = {name: value + extra.get(name, 0.0) for name, value in nominal.items()}
    step_p, step_m = need(figures, ["step_p_boost_v", "step_m_boost_v"], "fit_cdac")
    parameters = {}
    for side in "pm":
        for name in CAPACITORS:
            parameters[f"cap_{side}_{name}_ff"] = capacitors[side + name]
        parameters[f"cap_{side}_x_ff"] = capacitors["x" + side]

    # CBOOST B rises by VDD on both sides from near VDD/2
    totals = {}
    for side, step in (("p", step_p), ("m", step_m)):
        if step <= 0:
            raise FitError(f"fit_cdac gave a {side.upper()} top-plate step of the wrong sign")
        nominal_drawn = sum(nominal[side + name] for name in CAPACITORS) + nominal["x" + side]
        parasitic = vdd * nominal[side + "boostb"] / step - nominal_drawn
        drawn = sum(capacitors[side + name] for name in CAPACITORS) + capacitors["x" + side]
        parameters[f"cap_{side}_parasitic_ff"] = parasitic
        totals[side] = drawn + parasitic
    return parameters, totals


def fit(header, netlist, work, vdd, temp, kickback=False):
    """Parameters in file order, the bench of each, derived figures and CPU
    seconds. kickback runs fit_cdac at the step that its kickback figure
    needs, and records that figure among the derived ones."""
    work = Path(work)
    parameters, sources, derived, cpu = {}, {}, {}, {}

    def take(values, bench):
        for name, value in values.items():
            if not math.isfinite(value):
                raise FitError(f"{bench} gave {name} = {value}")
            parameters[name] = value
            sources[name] = bench

    # Offsets and capacitors of the run's mismatch sample. fit_core expands
    # the analog core as the whole-circuit testbenches do, because ngspice
    # draws mismatch in netlist order and any other deck holds another
    # instance of the same seed. The other decks run with mismatch switched
    # off (model notes, section 4). Without mismatch every deck holds the
    # same circuit, so the comparator testbench and fit_cdac give both at a
    # tenth of fit_core's cost.
    units, coupling, cross = array_capacitors(netlist)
    derived["array_cross_coupling_ff"] = cross
    if mismatch_drawn(header):
        check_expansion(ROOT / "benches/fit_core.sp", [ROOT / "benches/ramp.sp", ROOT / "benches/testmode.sp"])
        figures, capacitors, cpu["fit_core"] = run_deck(
            "fit_core", compose(ROOT / "benches/fit_core.sp", header, netlist,
                                control=capacitor_reads(units, "xcore.xdac.xarray")), work)
        offset_bench = "fit_core"
    else:
        figures, capacitors, cpu["comparator_offset"] = run_deck(
            "comparator_offset", compose(ROOT / "benches/comparator_offset.sp", header, netlist,
                                         overrides={"steps": 9}), work)
        offset_bench = "comparator_offset"
    mid, high = need(figures, ["offset_mv", "offset_high_mv"], offset_bench)
    take({"offset_mid_mv": mid, "offset_high_mv": high}, offset_bench)

    # Decision times and noise. Half an LSB lies inside the offset spread of
    # a sample, so both are taken on a comparator without mismatch.
    figures, _, cpu["fit_comparator"] = run_deck(
        "fit_comparator", compose(ROOT / "benches/fit_comparator.sp", header, netlist, overrides=NO_MISMATCH), work)
    half, large, integration_mid, integration_high = need(
        figures, ["decision_ns", "decision_large_ns", "integration_mid_ns", "integration_high_ns"], "fit_comparator")
    if min(integration_mid, integration_high, large) <= 0:
        raise FitError("fit_comparator gave a time that is not positive")
    take({"decision_half_lsb_ns": half, "decision_large_ns": large}, "fit_comparator")
    (work / "bands.spice").write_text(f".csparam band_mid = {0.5e9 / integration_mid:.6g}\n"
                                      f".csparam band_high = {0.5e9 / integration_high:.6g}\n")
    figures, _, cpu["fit_noise"] = run_deck(
        "fit_noise", compose(ROOT / "benches/fit_noise.sp", header, netlist, local=("bands.spice",), overrides=NO_MISMATCH), work)
    mid, high = need(figures, ["noise_lsb_mid", "noise_lsb_high"], "fit_noise")
    take({"noise_estimate_mid_lsb": mid, "noise_estimate_high_lsb": high}, "fit_noise (.noise estimate)")

    # CDAC
    figures, nominal, cpu["fit_cdac"] = run_deck(
        "fit_cdac", compose(ROOT / "benches/fit_cdac.sp", header, netlist,
                            overrides=NO_MISMATCH | ({"max_step": "0.1n"} if kickback else {}),
                            control=capacitor_reads(units, "xdac.xarray")), work)
    if offset_bench == "comparator_offset":
        capacitors, capacitor_bench = nominal, "fit_cdac"
    else:
        capacitor_bench = "fit_core"
    capacitor_values, totals = capacitor_parameters(capacitors, nominal, figures, vdd, capacitor_bench, coupling)
    take({name: value for name, value in capacitor_values.items() if "parasitic" not in name}, capacitor_bench)
    take({name: value for name, value in capacitor_values.items() if "parasitic" in name}, "fit_cdac")
    taus = need(figures, [f"track_tau_ns_{point}" for point in ("05", "25", "50", "75", "95")], "fit_cdac")
    if min(taus) <= 0:
        raise FitError("fit_cdac gave a tracking time constant that is not positive")
    take(dict(zip([f"track_tau_ns_{point}" for point in ("05", "25", "50", "75", "95")], taus)), "fit_cdac")
    # The kickback of the floating plates depends on the drivers' states as
    # well as the common mode, so it is recorded but not modelled.
    if kickback:
        for name in ("kickback_high_mv", "kickback_high_cm_frac"):
            derived[name] = need(figures, [name], "fit_cdac")[0]
    for side, total in totals.items():
        array = sum(capacitor_values[f"cap_{side}_{name}_ff"] for name in CAPACITORS)
        derived[f"a_{side}"] = array / total
        derived[f"total_{side}_ff"] = total
        take({f"top_noise_{side}_uv": 1e6 * math.sqrt(BOLTZMANN * (temp + 273.15) / (total * 1e-15))}, "fit_cdac (kT/C)")

    # VCMT
    figures, _, cpu["fit_vcmt"] = run_deck(
        "fit_vcmt", compose(ROOT / "benches/fit_vcmt.sp", header, netlist, overrides=NO_MISMATCH), work)
    up, down = need(figures, ["vcmt_kick_up_mv", "vcmt_kick_down_mv"], "fit_vcmt")
    take({"vcmt_kick_up_mv": up, "vcmt_kick_down_mv": down}, "fit_vcmt")

    # Timing
    (work / "adc_timing.spice").write_text(adc_timing_netlist((ROOT / "circuits/adc_core.spice").read_text()))
    figures, _, cpu["fit_timing"] = run_deck(
        "fit_timing", compose(ROOT / "benches/fit_timing.sp", header, netlist, local=("adc_timing.spice",),
                              overrides=NO_MISMATCH), work)
    names = ["drive_wake_ns", "clock_delay_ns", "reset_ns", "valid_lag_ns"]
    values = need(figures, names + ["first_clock_ns"], "fit_timing")
    if min(values) <= 0:
        raise FitError("fit_timing gave a delay that is not positive")
    take(dict(zip(names, values)), "fit_timing")
    derived["first_clock_ns"] = values[-1]
    take({"logic_delay_ns": logic_delay_ns(ROOT / "benches/adc_bench.spice")}, "adc_bench (d_cosim delay)")
    return parameters, sources, derived, cpu


ORDER = ([f"cap_{side}_{name}_ff" for side in "pm" for name in [*CAPACITORS, "x", "parasitic"]]
         + [f"track_tau_ns_{point}" for point in ("05", "25", "50", "75", "95")]
         + ["offset_mid_mv", "offset_high_mv", "noise_estimate_mid_lsb", "noise_estimate_high_lsb",
            "decision_half_lsb_ns", "decision_large_ns", "vcmt_kick_up_mv", "vcmt_kick_down_mv",
            "top_noise_p_uv", "top_noise_m_uv", "logic_delay_ns", "drive_wake_ns", "clock_delay_ns",
            "reset_ns", "valid_lag_ns"])


def params_text(parameters, sources, derived, corner):
    missing = [name for name in ORDER if name not in parameters]
    if missing:
        raise FitError("the fit gave no " + ", ".join(missing))
    lines = ["# " + "-" * 76,
             "# model parameters fitted from the testbenches",
             "# " + "-" * 76,
             f"# Written by scripts/model_fit.py at {corner}. The comparator noise is a .noise",
             "# estimate. Each line names the bench that gave it.",
             ""]
    lines += [f"{name:<26} {parameters[name]:>14.6g}    # {sources[name]}" for name in ORDER]
    lines += ["", "# Derived, not read by the model"]
    lines += [f"# {name:<24} {value:>14.6g}" for name, value in derived.items()]
    return "\n".join(lines) + "\n"


def array_dnl(params, vdd, work):
    """Largest |DNL| of the fitted model with its noise set to zero, from a
    code-density ramp of 20 conversions a code."""
    import linearity
    import model_run

    quiet = Path(work) / "quiet.params"
    silenced = ("noise_estimate_mid_lsb", "noise_estimate_high_lsb", "top_noise_p_uv", "top_noise_m_uv")
    lines = []
    for line in Path(params).read_text().splitlines():
        words = line.split()
        if words and words[0] in silenced:
            line = f"{words[0]:<26} {0:>14g}"
        lines.append(line)
    quiet.write_text("\n".join(lines) + "\n")
    lsb = vdd / 1024
    levels = model_run.ramp_levels(-2 * lsb, vdd + 2 * lsb, 20 * 1028)
    try:
        codes = model_run.run(quiet, 1, vdd, Path(work) / "array_codes.txt", Path(work) / "array", levels=levels)
        dnl, _, _ = linearity.density(codes)
    except (model_run.RunError, linearity.MeasureError) as error:
        raise FitError(f"the noise-free model ramp failed: {error}") from None
    return max(abs(value) for value in dnl)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FitError(f"{name} is not set")
    return value


def corner_conditions():
    """(header, netlist, VDD, temperature) that signoff gives a command."""
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    try:
        vdd, temp = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP"))
    except ValueError:
        raise FitError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
    return header, netlist, vdd, temp


def run_conditions():
    """(header, netlist, run folder, VDD, temperature) that signoff gives a command."""
    header, netlist, vdd, temp = corner_conditions()
    return header, netlist, Path(environment("SIGNOFF_DIR")), vdd, temp


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--params", required=True, help="parameter file to write")
    parser.add_argument("--work", help="folder for the fit decks (default: beside --params)")
    parser.add_argument("--quiet", action="store_true", help="print only the derived figures")
    options = parser.parse_args(arguments)
    started = time.time()
    try:
        header, netlist, vdd, temp = corner_conditions()
        corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
        if os.environ.get("SIGNOFF_SEED"):
            corner += f", mismatch seed {os.environ['SIGNOFF_SEED']}"
        work = Path(options.work) if options.work else Path(options.params).parent / "fit"
        parameters, sources, derived, cpu = fit(header, netlist, work, vdd, temp, kickback=True)
        Path(options.params).write_text(params_text(parameters, sources, derived, f"{corner}, {vdd:g} V, {temp:g} C"))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        derived["array_dnl_lsb"] = array_dnl(options.params, vdd, work)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu["array_dnl"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    except FitError as error:
        print(f"model_fit.py: {error}", file=sys.stderr)
        return 1
    if not options.quiet:
        for name in ORDER:
            print(f"{name} = {parameters[name]:.6g}")
    for name, value in derived.items():
        print(f"{name} = {value:.6g}")
    print(f"fit_cpu_s = {sum(cpu.values()):.3g}")
    print(f"model_fit.py: {', '.join(f'{bench} {seconds:.1f} CPU-s' for bench, seconds in cpu.items())}, "
          f"{time.time() - started:.1f} s in all", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
