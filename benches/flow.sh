#!/bin/sh
# ==================================================================================================
# benches/flow.sh -- bench `flow`: the logic through the OpenROAD flow
# ==================================================================================================
# Command bench, no corners
# Prints failures (steps that failed or did not run, figures missing), the slack at the slow and
# fast corners, the detailed router's violations and the cells; exits non-zero on any failure.
set -u
dir=${SIGNOFF_DIR:-build/flow-bench}
mkdir -p "$dir"
sh flow/orfs.sh "$dir/orfs" > "$dir/orfs.log" 2>&1
steps="synth floorplan place cts grt route finish report"
figures="wns_slow_ns wns_fast_ns whs_slow_ns whs_fast_ns drc_violations cells die_area_um2"
failures=0
for s in $steps; do
  grep -qx "$s ok" "$dir/orfs/steps.txt" 2>/dev/null || failures=$((failures + 1))
done
out=""
for f in $figures; do
  line=$(grep -E "^$f = -?[0-9]+(\.[0-9]+)?$" "$dir/orfs/figures.txt" 2>/dev/null)
  if [ -n "$line" ]; then out="$out$line
"; else failures=$((failures + 1)); fi
done
echo "failures = $failures"
printf '%s' "$out"
[ "$failures" = 0 ] || { tail -30 "$dir/orfs.log"; exit 1; }
