#!/bin/sh
# ==================================================================================================
# flow/orfs.sh -- tiq5_logic from synthesis to routed layout
# ==================================================================================================
# The kit's OpenROAD flow on ihp-sg13g2
# usage: sh flow/orfs.sh [WORK]   (default build/orfs; emptied first)
# WORK/steps.txt: one line a step, `STEP ok` or `STEP failed`; WORK/figures.txt from report.tcl.
# Exits non-zero if a step failed.
set -u
cd "$(dirname "$0")/.."
root=$(pwd)
work=${1:-build/orfs}
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/steps.txt" "$work/figures.txt"
: "${FLOW_HOME:=/opt/orfs/flow}"
export FLOW_HOME
steps="synth floorplan place cts grt route finish"
orfs() {
  # run from the work folder: nothing lands in FLOW_HOME
  (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/orfs/config.mk" \
     WORK_HOME="$work" FLOW_VARIANT=base "$@")
}
failed=0
for s in $steps; do
  if [ "$failed" = 0 ] && orfs "$s" > "$work/make_$s.log" 2>&1; then
    echo "$s ok" >> "$work/steps.txt"
  else
    # a step after a failure does not run: failed too
    [ "$failed" = 0 ] && tail -20 "$work/make_$s.log" >&2
    echo "$s failed" >> "$work/steps.txt"
    failed=1
  fi
done
res=$work/results/ihp-sg13g2/tiq5_logic/base
if [ "$failed" = 0 ] && RES="$res" LOGS="$work/logs/ihp-sg13g2/tiq5_logic/base" \
     REPORTS="$work/reports/ihp-sg13g2/tiq5_logic/base" \
     SDC="$root/flow/orfs/constraint.sdc" openroad -threads 2 -no_init -exit \
     "$root/flow/orfs/report.tcl" > "$work/report.log" 2>&1; then
  grep -E '^[a-z0-9_]+ = ' "$work/report.log" > "$work/figures.txt"
  echo "report ok" >> "$work/steps.txt"
else
  [ "$failed" = 0 ] && tail -20 "$work/report.log" >&2
  echo "report failed" >> "$work/steps.txt"
  failed=1
fi
cat "$work/steps.txt"
exit "$failed"
