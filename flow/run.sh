#!/usr/bin/env bash
# The lane logic through the stock OpenROAD flow into build/flow, then its timing at each corner
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
work="$root/build/flow"
cores="${FLOW_CORES:-2}"

rm -rf "$work"
mkdir -p "$work"

# synthesis to routing and the final reports
make -C "$FLOW_HOME" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" GRULOCK_ROOT="$root" WORK_HOME="$work" \
  NUM_CORES="$cores" finish > "$work/flow.log" 2>&1 \
  || { tail -n 40 "$work/flow.log"; echo "flow: the OpenROAD flow failed, log in $work/flow.log" >&2; exit 1; }

# timing and power, one corner loaded at a time
results="$work/results/sky130hd/grulock_logic/base"
mkdir -p "$work/timing"
for corner in slow fast typical; do
  GRULOCK_ROOT="$root" RESULTS="$results" CORNER="$corner" OUT="$work/timing" \
    openroad -no_init -no_splash -threads "$cores" -exit "$root/flow/timing.tcl" \
    > "$work/timing/$corner.log" 2>&1 \
    || { tail -n 20 "$work/timing/$corner.log"; echo "flow: timing at $corner failed" >&2; exit 1; }
done
