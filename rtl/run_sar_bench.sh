#!/usr/bin/env bash
# Run the SAR control testbench
set -uo pipefail

cd "$(dirname "$0")/.."
out=build/rtl
log=$out/sar_ctrl_tb.log
mkdir -p "$out"

# Compile the bench, the analog model and the design
echo "sar bench: compiling into $out"
if ! iverilog -g2012 -Wall -Wno-timescale -s sar_ctrl_tb -o "$out/sar_ctrl_tb.vvp" \
    rtl/sar_ctrl_tb.sv rtl/surcap_model.sv rtl/sar_ctrl.sv; then
  echo "sar bench: compile failed" >&2
  exit 2
fi

# Run it, holding back the result line
echo "sar bench: running, log in $log"
timeout 600 vvp -n "$out/sar_ctrl_tb.vvp" 2>&1 | tee "$log" | grep -v '^failures = '
status=${PIPESTATUS[0]}

# Report exactly one result
# A crash, a time-out or a missing result line fails the run. A finished run
# exits 0 whatever its count, which the specification judges.
results=$(grep -cE '^failures = [0-9]+$' "$log")
if [ "$status" -ne 0 ] || [ "$results" -ne 1 ]; then
  echo "sar bench: run failed (exit $status, $results result lines)" >&2
  exit 2
fi
sed -n '/^failures = [0-9]*$/p' "$log"
