#!/bin/sh
# route cal_search through the stock flow, then print its slack and violations
set -eu

root=$(pwd)
case "${SIGNOFF_DIR:-}" in
  "") work="$root/build/flow/orfs" ;;
  /*) work="$SIGNOFF_DIR/orfs" ;;
  *) work="$root/$SIGNOFF_DIR/orfs" ;;
esac
rm -rf "$work"
mkdir -p "$work"

flow() {
  make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

if ! flow finish >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "the flow stopped, see $work/flow.log" >&2
  exit 1
fi

# the report runs after the flow, because check_drc inside the flow's final step found hundreds of
# shorts on a database that the router had left clean and that a new session reads as clean.
# The run target pipes openroad through tee, which loses its exit status, so the figures are checked.
if ! flow RUN_SCRIPT="$root/flow/corner_report.tcl" FIGURES_FILE="$work/figures.txt" run >"$work/report.log" 2>&1; then
  tail -n 40 "$work/report.log"
  echo "the corner report stopped, see $work/report.log" >&2
  exit 1
fi

python3 flow/flow_figures.py "$work/figures.txt"
