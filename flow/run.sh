#!/bin/sh
# Route pt_ctrl through the ORFS flow on asap7
set -eu

root="$(cd "$(dirname "$0")/.." && pwd)"
if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh RUN_FOLDER" >&2
  exit 2
fi
work="$(mkdir -p "$1" && cd "$1" && pwd)"
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
cores="${NUM_CORES:-2}"

# Run from synthesis to detailed routing
# Filler insertion and the final report are left out, because the timing step extracts the routed block itself.
echo "flow: pt_ctrl into $work on $cores cores"
results="$work/results/asap7/pt_ctrl/base"
make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" NUM_CORES="$cores" \
  "$results/5_2_route.odb" >"$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  echo "flow: failed, see $work/flow.log" >&2
  exit 1
}
echo "flow: routed, results in $results"
