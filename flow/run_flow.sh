#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Every run starts clean, because the stock flow does not follow changes to this folder's files.
for stage in logs objects reports results; do
    rm -rf "$work/$stage/sky130hd/silo_cal"
done

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 finish \
    > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log"; exit 1; }

# Logic power at tt with the clock gate open and closed, from the routed netlist.
design=sky130hd/silo_cal/base
FLOW_RESULTS="$work/results/$design" sta -no_init -exit "$root/flow/clock_power.tcl" \
    > "$work/reports/$design/6_clock_power.rpt" 2>&1 || { tail -n 30 "$work/reports/$design/6_clock_power.rpt"; exit 1; }
