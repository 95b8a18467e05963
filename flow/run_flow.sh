#!/bin/sh
# route cal_search through the stock flow, then print its slack, violations and LVS mismatches
set -eu

root=$(pwd)
case "${SIGNOFF_DIR:-}" in
  "") work="$root/build/flow/orfs" ;;
  /*) work="$SIGNOFF_DIR/orfs" ;;
  *) work="$root/$SIGNOFF_DIR/orfs" ;;
esac
rm -rf "$work"
mkdir -p "$work/lvs"

# files of the routed search's lvs
export LVS_DESIGN=cal_search
export LVS_GDS="$work/results/sky130hd/$LVS_DESIGN/base/6_final.gds"
export LVS_NETLIST="$work/lvs/$LVS_DESIGN.v"
export LVS_LAYOUT="$work/lvs/$LVS_DESIGN.spice"
export LVS_CELLS="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
export LVS_SETUP="$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl"
export LVS_REPORT="$work/lvs/$LVS_DESIGN.rpt"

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
if [ ! -s "$LVS_NETLIST" ]; then
  echo "the corner report wrote no $LVS_NETLIST, see $work/report.log" >&2
  exit 1
fi

# Magic exits 0 after a failed command, so its log and netlist are checked
if [ ! -s "$LVS_GDS" ]; then
  echo "the flow wrote no $LVS_GDS" >&2
  exit 1
fi
if ! (cd "$work/lvs" && magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    "$root/flow/extract.tcl" </dev/null >extract.log 2>&1); then
  tail -n 20 "$work/lvs/extract.log"
  echo "Magic stopped, see $work/lvs/extract.log" >&2
  exit 1
fi
if grep -E '^Error' "$work/lvs/extract.log" || ! grep -q "^\.subckt $LVS_DESIGN " "$LVS_LAYOUT"; then
  echo "Magic extracted no $LVS_DESIGN, see $work/lvs/extract.log" >&2
  exit 1
fi

# the kit's setup ignores the fill and tap cells, which hold no devices, only for a layout read from GDS
if ! MAGIC_EXT_USE_GDS=1 netgen -batch source "$root/flow/lvs.tcl" >"$work/lvs/lvs.log" 2>&1; then
  tail -n 20 "$work/lvs/lvs.log"
  echo "Netgen stopped, see $work/lvs/lvs.log" >&2
  exit 1
fi
python3 flow/flow_lvs.py "$LVS_REPORT"
