#!/bin/sh
set -eu

root=$(pwd)
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"

orfs() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FADC_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES=1 "$@"
}

if ! orfs finish >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  exit 1
fi

orfs run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=slack | tee "$work/report.log"
grep -q '^route_violations = [0-9]' "$work/report.log"
