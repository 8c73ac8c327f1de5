#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
platform=$FLOW_HOME/platforms/ihp-sg13g2

# FRESH RUN
# The flow's make rules do not see edits to config.mk or the Tcl hooks, so
# every run starts from the RTL.
rm -rf "$work"/{logs,objects,reports,results,timing,power}
mkdir -p "$work/timing" "$work/power"
cd "$work"

# STOCK FLOW
# Make runs one step at a time, and each step gets two threads.
make --file="$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  all drc

# TIMING AFTER ROUTING
# One session for each corner, with that corner's Liberty alone.
declare -A liberty=(
  [slow]=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
  PLATFORM_DIR=$platform \
  RESULTS_DIR=$work/results/ihp-sg13g2/bietra_logic/base \
  BIETRA_SDC=$root/flow/bietra_logic.sdc \
  BIETRA_CORNER=$corner \
  BIETRA_LIBERTY=${liberty[$corner]} \
  BIETRA_REPORT=$work/timing/$corner.rpt \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/timing.tcl" \
    > "$work/timing/$corner.log" 2>&1 \
    || { echo "error: timing at $corner failed, see $work/timing/$corner.log"; exit 1; }
done

# POWER AFTER ROUTING
# Typical Liberty (1.2 V, 25 C), once for normal use and once for the trim search.
for activity in normal search; do
  PLATFORM_DIR=$platform \
  RESULTS_DIR=$work/results/ihp-sg13g2/bietra_logic/base \
  BIETRA_SDC=$root/flow/bietra_logic.sdc \
  BIETRA_ACTIVITY=$activity \
  BIETRA_LIBERTY=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
  BIETRA_REPORT=$work/power/$activity.json \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/power.tcl" \
    > "$work/power/$activity.log" 2>&1 \
    || { echo "error: power for $activity failed, see $work/power/$activity.log"; exit 1; }
done
