#!/usr/bin/env bash
# kt_ctrl from rtl/kt_ctrl.sv to GDS by the kit's stock OpenROAD flow (ORFS)
# for sky130hd, settings in flow/config.mk, constraints in flow/kt_ctrl.sdc.
# Usage: bash flow/run.sh [WORK]    (WORK default build/flow, from the project's root)
# The flow writes under WORK only (logs/ objects/ reports/ results/ flow.log),
# Yosys and abc their temporary files under /tmp.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-build/flow}
case $work in /*) ;; *) work=$root/$work ;; esac

: "${FLOW_HOME:?FLOW_HOME is not set (the ORFS flow folder)}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for f in "$FLOW_HOME/Makefile" "$root/rtl/kt_ctrl.sv" "$root/flow/config.mk" "$root/flow/kt_ctrl.sdc" \
         "$root/flow/pad_conb.tcl"; do
  [ -f "$f" ] || { echo "flow: missing $f" >&2; exit 1; }
done

# a fresh run each time: clear only what the flow itself writes here
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/flow.log"

export TMPDIR=/tmp   # Yosys and abc write their temporary files there
cd "$work"           # files a tool drops in its working folder stay in WORK
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
     WORK_HOME="$work" NUM_CORES=4 finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: ORFS failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: done, $work"
