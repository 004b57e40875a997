#!/bin/sh
# Synthesis check of pt_ctrl
set -eu

cd "$(dirname "$0")/.."
export TMPDIR="${TMPDIR:-/tmp}"
out="${1:-build/rtl_synth}"
mkdir -p "$out"

# Synthesise and fail on any latch or check warning
echo "rtl_synth: synthesising pt_ctrl into $out"
yosys -q -l "$out/yosys.log" -p "read_slang rtl/pt_ctrl_pkg.sv rtl/pt_lane_dec.sv rtl/pt_ctrl.sv; synth -top pt_ctrl; check -assert; select -assert-none t:\$dlatch t:\$_DLATCH_*; tee -o $out/stat.txt stat"

# Report the cell count
cells=$(awk '/cells$/ {print $1; exit} /Number of cells:/ {print $NF; exit}' "$out/stat.txt")
if [ -z "$cells" ]; then
  echo "rtl_synth: no cell count in $out/stat.txt" >&2
  exit 1
fi
echo "rtl_synth: no latches, check passed"
echo "cells = $cells"
