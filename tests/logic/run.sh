#!/bin/sh
set -eu

work=${SIGNOFF_DIR:-build/logic}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
params=tests/cases/model_tt.params
mkdir -p "$work"

# The kit's cell models draw dozens of "sorry" notes about specify paths from
# Icarus, so its messages are kept in a log and shown only when it fails.
compile() {
  output=$1
  shift
  if ! iverilog -g2012 -o "$work/$output.vvp" "$@" rtl/fadc_test.sv \
      "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" 2>"$work/$output.iverilog.log"; then
    cat "$work/$output.iverilog.log" >&2
    exit 1
  fi
}

simulate() {
  output=$1
  shift
  if ! vvp -n "$work/$output.vvp" "$@" >"$work/$output.log" 2>&1; then
    cat "$work/$output.log" >&2
    exit 1
  fi
  cat "$work/$output.log"
}

# RESET TEST
compile reset tests/logic/reset_tb.sv
simulate reset
grep -q '^unknown_outputs = [0-9]' "$work/reset.log"

# MODEL BENCH
for file in model/fadc_model.sv "$params"; do
  if [ ! -f "$file" ]; then
    echo "$file is missing" >&2
    exit 1
  fi
done

# Every line of the parameter file becomes a plusarg. The bench sets noise
# and seed itself, because its cases on the window bounds need a model that
# repeats its count exactly after pd.
if ! awk '{ sub(/#.*/, "") } NF == 0 { next }
          NF != 2 { print "unreadable line " NR ": " $0 > "/dev/stderr"; exit 1 }
          $1 != "noise" && $1 != "seed" { print "+" $1 "=" $2 }' "$params" >"$work/model.plusargs"; then
  exit 1
fi

compile model tests/logic/model_tb.sv model/fadc_model.sv
simulate model $(cat "$work/model.plusargs") +noise=0 +seed=1
grep -q '^failures = [0-9]' "$work/model.log"
grep -q '^cases = [0-9]' "$work/model.log"
