#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# linearity.py    DNL, INL and ENOB from recorded codes
# ----------------------------------------------------------------------------
"""Static and dynamic linearity of the 10-bit converter from a file of codes,
one integer a line.

    linearity.py density CODES [--record FILE]
    linearity.py spectrum CODES --cycles N [--record FILE]

density takes a slow ramp that runs past both ends of the range. INL is
referred to the end points, the first transition (code 0 to 1) and the last
(code 1022 to 1023), and is given at the upper transition of each code.
spectrum takes 4096 codes of a coherently sampled sine and uses no window and
no full-scale correction."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

BITS = 10
CODES = 1 << BITS
# The ramp must be slow enough that a code of ideal width collects this many
# hits, which sets the DNL resolution to 1/16 LSB.
MIN_HITS = 16
RECORD_LENGTH = 4096


class MeasureError(Exception):
    """The codes can't give the figure: a missing file, a garbled line, too few codes."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def load_codes(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    lines = text.splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    codes = np.empty(len(lines), dtype=np.int64)
    for number, line in enumerate(lines):
        word = line.strip()
        try:
            code = int(word, 10)
        except ValueError:
            raise MeasureError(f"{path}, line {number + 1}: '{word}' is not a code") from None
        if not 0 <= code < CODES:
            raise MeasureError(f"{path}, line {number + 1}: code {code} lies outside 0 to {CODES - 1}")
        codes[number] = code
    return codes


# ----------------------------------------------------------------------------
# Code density
# ----------------------------------------------------------------------------

def density(codes):
    """Per-code DNL and end-point INL over codes 1 to 1022, and the hits.

    A code that is never hit is a missing code (DNL -1), not a short record,
    so the hit count is held on the mean width of the inner codes, and the
    ramp must reach both end codes."""
    hits = np.bincount(codes, minlength=CODES)
    inner = hits[1:CODES - 1].astype(float)
    if hits[0] == 0 or hits[CODES - 1] == 0:
        raise MeasureError(f"the ramp does not reach both end codes (code 0: {hits[0]} hits, "
                           f"code {CODES - 1}: {hits[CODES - 1]} hits)")
    mean = inner.mean()
    if mean < MIN_HITS:
        raise MeasureError(f"codes 1 to {CODES - 2} hold {mean:.2f} hits each on average, "
                           f"fewer than {MIN_HITS}: the ramp is too fast or too short")

    dnl = inner / mean - 1.0
    inl = np.cumsum(dnl)
    return dnl, inl, hits[1:CODES - 1]


def write_density(path, dnl, inl, hits):
    lines = ["# code  dnl_lsb  inl_lsb(end-point, upper transition)  hits"]
    for code, (step, integral, count) in enumerate(zip(dnl, inl, hits), start=1):
        lines.append(f"{code:4d}  {step:+.5f}  {integral:+.5f}  {count:d}")
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def check_cycles(cycles):
    if not 0 < cycles < RECORD_LENGTH // 2:
        raise MeasureError(f"--cycles {cycles} must lie between 1 and {RECORD_LENGTH // 2 - 1}")
    if cycles % 2 == 0 or math.gcd(cycles, RECORD_LENGTH) != 1:
        raise MeasureError(f"--cycles {cycles} must be odd, so that it is coprime with {RECORD_LENGTH}")


def spectrum(codes, cycles):
    """SINAD, SFDR and ENOB in dB and bits, and the one-sided spectrum in dBFS.

    Noise and distortion are every bin but DC and the signal, up to Nyquist."""
    if len(codes) != RECORD_LENGTH:
        raise MeasureError(f"the record holds {len(codes)} codes, not {RECORD_LENGTH}")
    check_cycles(cycles)

    transform = np.fft.rfft(codes.astype(float))
    power = np.abs(transform) ** 2
    power[1:RECORD_LENGTH // 2] *= 2.0
    signal = power[cycles]
    spurs = np.delete(power[1:], cycles - 1)
    noise = spurs.sum()
    if signal == 0.0:
        raise MeasureError("the record holds no signal at the given number of cycles")
    if noise == 0.0:
        raise MeasureError("the record holds no noise or distortion at all, so SINAD is unbounded")

    sinad = 10.0 * math.log10(signal / noise)
    sfdr = 10.0 * math.log10(signal / spurs.max())
    enob = (sinad - 1.76) / 6.02

    # A full-scale sine has an amplitude of half the code range.
    full_scale = (CODES / 2) ** 2 / 2 * RECORD_LENGTH ** 2
    dbfs = 10.0 * np.log10(np.maximum(power, 1e-30) / full_scale)
    return {"enob_bits": enob, "sinad_db": sinad, "sfdr_db": sfdr}, dbfs


def write_spectrum(path, dbfs):
    lines = ["# bin  frequency_fs  dbfs"]
    for index, level in enumerate(dbfs):
        lines.append(f"{index:4d}  {index / RECORD_LENGTH:.6f}  {level:.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def parse(arguments):
    parser = argparse.ArgumentParser(prog="linearity.py", description="DNL, INL and ENOB from recorded codes")
    modes = parser.add_subparsers(dest="mode", required=True)
    ramp = modes.add_parser("density", help="DNL and end-point INL from a slow ramp")
    ramp.add_argument("codes")
    ramp.add_argument("--record", metavar="FILE", help="per-code DNL and INL")
    sine = modes.add_parser("spectrum", help="SINAD, SFDR and ENOB from 4096 codes of a coherent sine")
    sine.add_argument("codes")
    sine.add_argument("--cycles", type=int, required=True, metavar="N")
    sine.add_argument("--record", metavar="FILE", help="one-sided spectrum in dBFS")
    return parser.parse_args(arguments)


def main(arguments):
    options = parse(arguments)
    try:
        codes = load_codes(options.codes)
        if options.mode == "density":
            dnl, inl, hits = density(codes)
            figures = {"dnl_lsb": np.abs(dnl).max(), "inl_lsb": np.abs(inl).max()}
            if options.record:
                write_density(options.record, dnl, inl, hits)
        else:
            figures, dbfs = spectrum(codes, options.cycles)
            if options.record:
                write_spectrum(options.record, dbfs)
    except MeasureError as error:
        print(f"linearity.py: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"linearity.py: can't write {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
