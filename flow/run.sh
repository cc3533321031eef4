#!/usr/bin/env bash
# The controller through the stock ORFS ASAP7 flow, then its timing at the slow and fast corners
# Usage: flow/run.sh WORK_FOLDER
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mkdir -p "$1" && cd "$1" && pwd)"
: "${FLOW_HOME:?FLOW_HOME is not set}"
# Four threads, since the detailed router takes most of the flow's time: a run of the flow bench with four gave
# every figure to its last digit as CI's run with one did, and routed in 1.5 minutes against 5.8
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=4)
export OCTAPHASE_ROOT="$root"

"${orfs[@]}" finish > "$work/flow.log" 2>&1

# one corner loaded at a time
export OCTAPHASE_RESULTS="$work/results/asap7/octaphase_ctrl/base"
export OCTAPHASE_SDC="$root/flow/octaphase_ctrl.sdc"
for corner in SLOW FAST; do
  OCTAPHASE_LIBS="$("${orfs[@]}" -s print-${corner}_LIB_FILES | sed -n "s/^${corner}_LIB_FILES: //p")"
  [ -n "$OCTAPHASE_LIBS" ] || { echo "ORFS gave no ${corner} Liberty files" >&2; exit 1; }
  export OCTAPHASE_LIBS
  openroad -exit -no_init "$root/flow/timing.tcl" > "$work/timing_${corner,,}.log" 2>&1
done
