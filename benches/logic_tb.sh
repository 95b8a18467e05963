#!/bin/sh
# build the logic bench from the sources in the working tree and run it
set -eu

out="${SIGNOFF_DIR:-build/logic_tb}/logic_tb"
rm -rf "$out"
mkdir -p "$out"

# the bench holds 65 copies of the model, so its C++ is built without optimization, which cuts
# the build from two minutes to half a minute and leaves the run at a few seconds
if ! verilator --binary --timing -Wno-fatal --build-jobs 2 -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" \
    --top-module logic_tb -Mdir "$out/obj" -o logic_tb \
    model/parameters.sv model/random.sv model/mismatch.sv -y model model/skycalbias_model.sv rtl/cal_search.sv benches/logic_tb.sv \
    >"$out/verilator.log" 2>&1; then
  tail -n 30 "$out/verilator.log"
  echo "the logic bench did not build" >&2
  exit 1
fi

if ! "$out/obj/logic_tb" +model=tests/cases/logic_model.txt >"$out/run.log" 2>&1; then
  tail -n 30 "$out/run.log"
  echo "the logic bench stopped" >&2
  exit 1
fi

cat "$out/run.log"
grep -q '^checks = [0-9][0-9]*$' "$out/run.log"
grep -q '^failures = [0-9][0-9]*$' "$out/run.log"
grep -q '^misses = [0-9][0-9]*$' "$out/run.log"
