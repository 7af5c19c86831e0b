#!/usr/bin/env bash
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# FRESH WORK FOLDER
# Old reports are removed first, so a step that writes none cannot pass on an earlier run's.
rm -rf "$work"
mkdir -p "$work"

# FLOW
# make runs inside the work folder because the final report's extraction writes into the current
# folder, which must not be the flow's own.
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "flow: OpenROAD-flow-scripts failed, see build/flow/flow.log" >&2
  exit 1
fi

# FIGURES
python3 "$root/scripts/flow_figures.py" "$work"
