#!/bin/sh
set -eu

work=${SIGNOFF_DIR:-build/logic}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$work"

# The kit's cell models draw dozens of "sorry" notes about specify paths from
# Icarus, so its messages are kept in a log and shown only when it fails.
if ! iverilog -g2012 -o "$work/reset.vvp" \
    tests/logic/reset_tb.sv rtl/fadc_test.sv \
    "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" 2>"$work/iverilog.log"; then
  cat "$work/iverilog.log" >&2
  exit 1
fi

vvp -n "$work/reset.vvp" | tee "$work/reset.log"
grep -q '^unknown_outputs = [0-9]' "$work/reset.log"
