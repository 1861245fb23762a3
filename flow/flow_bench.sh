#!/usr/bin/env bash
# Place and route sar_ctrl and report its slack and routing
set -uo pipefail

cd "$(dirname "$0")/.."
work=build/flow
logs=$work/logs/sky130hd/sar_ctrl/base
results=$work/results/sky130hd/sar_ctrl/base

fail() {
  echo "flow bench: $1" >&2
  exit 2
}

# Run the flow
echo "flow bench: running the stock flow on sar_ctrl"
start=$SECONDS
flow/run_flow.sh || fail "the flow failed"
echo "flow bench: flow done in $((SECONDS - start)) s"

# Check what the final report timed
# Both corners must be loaded, the derate kept and the routed parasitics read.
report_log=$logs/6_report.log
[ -s "$report_log" ] || fail "no final report log $report_log"
for corner in slow fast; do
  grep -q "^read_liberty -corner $corner " "$report_log" \
    || fail "the final report did not load the $corner corner"
done
grep -q '^set_timing_derate -early 0.9500$' "$results/6_final.sdc" \
  && grep -q '^set_timing_derate -late 1.0500$' "$results/6_final.sdc" \
  || fail "the final SDC lost the 5% derate"
[ -s "$results/6_final.spef" ] || fail "no extracted parasitics $results/6_final.spef"

# Read the slacks
# The final report's metrics hold the worst slack over every loaded corner.
echo "flow bench: reading slacks from $logs/6_report.json"
slacks=$(python3 - "$logs/6_report.json" <<'PYTHON'
import json
import math
import sys

with open(sys.argv[1]) as file:
    metrics = json.load(file)
for key in ("finish__timing__setup__ws", "finish__timing__hold__ws"):
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"no number under {key}")
    if abs(value) >= 1e20:
        sys.exit(f"no constrained path under {key}")
    print(f"{value:.4f}")
PYTHON
) || fail "can't read the slacks"
{ read -r setup; read -r hold; } <<< "$slacks"
[ -n "$setup" ] && [ -n "$hold" ] || fail "can't read the slacks"

# Read the router's last count
route_log=$logs/5_2_route.log
echo "flow bench: reading the routing count from $route_log"
grep -q 'DRT-0198\] Complete detail routing' "$route_log" 2>/dev/null \
  || fail "detailed routing did not complete"
violations=$(sed -nE 's/^\[INFO DRT-0199\] +Number of violations = ([0-9]+)\.$/\1/p' "$route_log" | tail -1)
[ -n "$violations" ] || fail "no violation count in $route_log"

echo "flow bench: done in $((SECONDS - start)) s"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
