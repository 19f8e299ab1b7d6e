#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    stock-flow run and corner timing of sar_logic
# ----------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"

# Stock flow, synthesis to the routed and extracted design
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/timing"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    "$work/logs/sky130hd/sar_logic/base/6_report.log" > "$work/flow.log" 2>&1 \
    || { tail -30 "$work/flow.log"; echo "flow: the stock flow failed, see $work/flow.log" >&2; exit 1; }

# Timing, one corner loaded at a time, and power
mkdir -p "$work/timing"
for corner in slow fast typical; do
    FLOW_RUN="$work" TIMING_CORNER="$corner" openroad -no_init -no_splash -threads 1 -exit \
        "$root/flow/timing.tcl" > "$work/timing/$corner.rpt" 2>&1 \
        || { tail -30 "$work/timing/$corner.rpt"; echo "flow: timing at $corner failed" >&2; exit 1; }
done
