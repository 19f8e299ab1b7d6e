#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_linearity.py    DNL, INL and spectrum plots, as PNG
# ----------------------------------------------------------------------------

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

parser = argparse.ArgumentParser()
sub = parser.add_subparsers(dest="kind", required=True)
density = sub.add_parser("density", help="DNL and INL from a linearity.py density record")
density.add_argument("record")
density.add_argument("png")
density.add_argument("--title", required=True, help="names the run")
spectrum = sub.add_parser("spectrum", help="spectrum from a linearity.py spectrum record")
spectrum.add_argument("record")
spectrum.add_argument("png")
spectrum.add_argument("--title", required=True, help="names the run")
spectrum.add_argument("--rate", type=float, default=2e6, help="sample rate, Hz")
args = parser.parse_args()

table = np.loadtxt(args.record, comments="#")

if args.kind == "density":
    code, dnl, inl = table[:, 0], table[:, 1], table[:, 2]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)
    upper.plot(code, dnl, linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(args.title, fontsize=9)
    lower.plot(code, inl, linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axis in (upper, lower):
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.set_xlim(0, 1023)
else:
    frequency, dbfs = table[:, 1] * args.rate / 1e6, table[:, 2]
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.plot(frequency[1:], dbfs[1:], linewidth=0.5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-130, 5)
    axis.set_xlim(0, args.rate / 2e6)
    axis.set_title(args.title, fontsize=9)

figure.tight_layout()
figure.savefig(args.png, dpi=100)
