#!/usr/bin/env bash
# Stock ORFS flow on bgr_cal, then slack and violations from the final database
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Yosys's abc hangs with a long TMPDIR
export TMPDIR=/tmp

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  > flow.log 2>&1 || {
  tail -n 40 flow.log
  echo "flow failed, see $work/flow.log" >&2
  exit 1
}

# Final figures, in the flow's own environment
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=7_signoff_figures > report.log 2>&1 || {
  tail -n 40 report.log
  echo "final report failed, see $work/report.log" >&2
  exit 1
}

status=0
for figure in setup_slack_ns hold_slack_ns violations; do
  line=$(grep -E "^$figure = -?[0-9.]+$" report.log | tail -n 1) || true
  if [[ -z "$line" ]]; then
    echo "no $figure in $work/report.log" >&2
    status=1
  else
    echo "$line"
  fi
done
exit $status
