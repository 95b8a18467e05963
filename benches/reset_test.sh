#!/bin/sh
# the search's outputs after reset in Icarus, with cmp and restart unknown until rst_n releases and track high or unknown
set -eu

out="${SIGNOFF_DIR:-build/reset_test}/reset_test"
rm -rf "$out"
mkdir -p "$out"

if ! iverilog -g2012 -Wall -o "$out/reset_test.vvp" benches/reset_test.sv rtl/cal_search.sv >"$out/iverilog.log" 2>&1; then
  cat "$out/iverilog.log"
  echo "the reset test did not build" >&2
  exit 1
fi

if ! vvp -n "$out/reset_test.vvp" >"$out/run.log" 2>&1; then
  tail -n 30 "$out/run.log"
  echo "the reset test stopped" >&2
  exit 1
fi

cat "$out/run.log"
grep -q '^searches = 4$' "$out/run.log"
grep -q '^unknown_outputs = [0-9][0-9]*$' "$out/run.log"
grep -q '^probes_in_reset = 0$' "$out/run.log"
