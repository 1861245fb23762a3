#!/usr/bin/env bash
# Run the stock flow on sar_ctrl
set -uo pipefail

cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
log=$work/flow.log
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
: > "$log"

# Run the stages
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage, log in $log"
  if ! make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" \
      WORK_HOME="$work" "$stage" >> "$log" 2>&1; then
    echo "flow: $stage failed" >&2
    tail -30 "$log" | sed 's/^/  | /' >&2
    exit 1
  fi
done
echo "flow: finished, results in $work"
