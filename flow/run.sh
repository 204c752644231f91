#!/bin/sh
# ==============================================================================
# run.sh -- stock OpenROAD flow of rx_logic into a run folder
# ==============================================================================
# Usage: flow/run.sh [RUN_FOLDER] [ORFS_TARGET]
set -eu

flow=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$flow")
run=${1:-$root/build/work/flow}
target=${2:-finish}
: "${FLOW_HOME:=/opt/orfs/flow}"
# Eight threads: detailed routing takes about 50 CPU minutes on one, and a
# fixed count keeps the routed result the same on every machine
: "${FLOW_CORES:=8}"

# Fresh run folder with its own copy of the inputs
mkdir -p "$run"
run=$(cd "$run" && pwd)
rm -rf "$run/inputs" "$run/logs" "$run/objects" "$run/reports" "$run/results"
mkdir -p "$run/inputs/rtl"
cp "$flow/config.mk" "$flow/constraint.sdc" "$flow/corner_report.tcl" "$run/inputs/"
cp "$root"/rtl/*.sv "$run/inputs/rtl/"

# The flow's make must not inherit the flags of a make above it: under
# make -j8 --output-sync it stopped at once, with no rule for the floorplan
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES
exec make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$run/inputs/config.mk" \
  FLOW_INPUTS="$run/inputs" \
  WORK_HOME="$run" \
  NUM_CORES="$FLOW_CORES" \
  "$target"
