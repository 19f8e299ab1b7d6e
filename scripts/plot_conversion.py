#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_conversion.py    top plates of one conversion, as PNG
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import conversion  # noqa: E402

parser = argparse.ArgumentParser()
parser.add_argument("record", help="conversion.dat of a convert run")
parser.add_argument("png")
parser.add_argument("--vdd", type=float, required=True)
parser.add_argument("--title", required=True, help="names the run")
args = parser.parse_args()

data = conversion.load(args.record)
conversion.need(data, ["time", "ex_clk", "done", "xcore.vdacp", "xcore.vdacm", "xcore.clk"])

# Last conversion only
edges = conversion.sampling_edges(data, args.vdd)
start = edges[-1]
time = data["time"]
shown = (time > start - 20e-9) & (time < start + 260e-9)
nanoseconds = (time[shown] - start) * 1e9

figure, (plates, clocks) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True,
                                       gridspec_kw={"height_ratios": [3, 1]})
plates.plot(nanoseconds, data["xcore.vdacp"][shown], label="VDACP", linewidth=1)
plates.plot(nanoseconds, data["xcore.vdacm"][shown], label="VDACM", linewidth=1)
plates.axhline(args.vdd / 2, color="grey", linewidth=0.5, linestyle=":")
plates.set_ylabel("top plate (V)")
plates.legend(loc="upper right", fontsize=8)
plates.set_title(args.title, fontsize=9)

clocks.plot(nanoseconds, data["xcore.clk"][shown], label="comparator clock", linewidth=0.8)
clocks.plot(nanoseconds, data["done"][shown], label="DONE", linewidth=0.8)
clocks.set_ylabel("V")
clocks.set_xlabel("time after the sampling edge (ns)")
clocks.legend(loc="upper right", fontsize=7)

figure.tight_layout()
figure.savefig(args.png, dpi=100)
