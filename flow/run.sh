#!/bin/bash
# Sequencer through the stock OpenROAD flow

set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "${1:-$flow_dir/../build/flow}")
results=$work/results/ihp-sg13g2/sequencer/base
mkdir -p "$work"

# Start from a clean work area so that every stage runs
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/corners.log"

echo "flow: sequencer on ihp-sg13g2 in $work"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish

# Time the routed design at each corner with the project's own constraints
RESULTS_DIR=$results SEQUENCER_SDC=$flow_dir/sequencer.sdc \
  openroad -exit -no_init -threads "${NUM_CORES:-2}" "$flow_dir/corners.tcl" | tee "$work/corners.log"
echo "flow: finished in $(( $(date +%s) - start )) s"
