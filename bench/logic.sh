#!/usr/bin/env bash
# RTL benches of the calibration logic in Icarus
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  work=$SIGNOFF_DIR
else
  work=$(mktemp -d)
fi
mkdir -p "$work"

# Run one testbench, echo its log, and print its figure line once
run_bench() {
  local bench=$1 figure=$2 line
  iverilog -g2012 -Wall -Wno-timescale -o "$work/$bench.vvp" \
    "$root/rtl/$bench.sv" "$root/rtl/bgr_cal.sv"
  vvp -n "$work/$bench.vvp" > "$work/$bench.log"
  grep -E '^(FAIL|UNKNOWN)' "$work/$bench.log" || true
  line=$(grep -E "^$figure = [0-9]+$" "$work/$bench.log" | tail -n 1) || true
  if [[ -z "$line" ]]; then
    echo "$bench: no '$figure' line in $work/$bench.log" >&2
    return 1
  fi
  echo "$line"
}

run_bench bgr_cal_tb errors
run_bench bgr_cal_reset_tb reset_unknowns
