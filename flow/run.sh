#!/usr/bin/env bash
# stock ORFS flow of the sequencer, the worst slacks at each corner alone and the cell netlist
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
export PROJECT_ROOT=$root
export NUM_CORES=${NUM_CORES:-2}
mkdir -p "$work"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish

results=$work/results/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base
for corner in slow fast; do
  RESULTS="$results" CORNER="$corner" \
    openroad -exit -no_init -threads 1 "$root/flow/corner_slack.tcl" >"$reports/slack_$corner.rpt"
done

RESULTS="$results" openroad -exit -no_init -threads 1 "$root/flow/write_cells.tcl" >"$work/write_cells.log"
test -s "$results/6_final_cells.v"
