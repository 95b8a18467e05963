#!/bin/sh
# writes the .rpt and .json files beside it with Netgen, through the flow's own flow/lvs.tcl
set -eu

cd "$(dirname "$0")"
: "${PDK_ROOT:?the kit is found through PDK_ROOT}"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# layout side as Magic extracts it, with the cells' own transistors
layout() {
  cat <<EOF
* chain of a nand2 and two inverters
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=$1 l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt chain a b y VSS VDD
$2
.ends
EOF
}

chain="Xnand2_0 a b VSS VSS VDD VDD nand2_0/Y sky130_fd_sc_hd__nand2_1
Xinv_0 nand2_0/Y VSS VSS VDD VDD inv_0/Y sky130_fd_sc_hd__inv_1
Xinv_1 inv_0/Y VSS VSS VDD VDD y sky130_fd_sc_hd__inv_1"

short="Xnand2_0 a b VSS VSS VDD VDD nand2_0/Y sky130_fd_sc_hd__nand2_1
Xinv_1 nand2_0/Y VSS VSS VDD VDD y sky130_fd_sc_hd__inv_1"

# netlist side, u3 driven from $1 and with the extra inputs $2
netlist() {
  inputs="a, b${2:+, $2}"
  cat <<EOF
module chain ($inputs, y, VSS, VDD);
  input $inputs;
  output y;
  inout VSS, VDD;
  wire n1, n2;

  sky130_fd_sc_hd__nand2_1 u1 (.A(a), .B(b), .Y(n1), .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(n2), .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD));
  sky130_fd_sc_hd__inv_1 u3 (.A($1), .Y(y), .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD));
endmodule
EOF
}

# Netgen exits 0 after most errors, so every report must reach a final result
compare() {
  rm -f "$1.rpt" "$1.json"
  if ! LVS_DESIGN=chain LVS_LAYOUT="$work/$1.spice" LVS_NETLIST="$work/$1.v" \
      LVS_CELLS="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
      LVS_SETUP="$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl" LVS_REPORT="$1.rpt" \
      netgen -batch source ../../../flow/lvs.tcl >"$work/$1.log" 2>&1 \
      || ! grep -q '^Final result:' "$1.rpt" || [ ! -s "$1.json" ]; then
    tail -n 20 "$work/$1.log" >&2
    echo "Netgen wrote no comparison for $1" >&2
    exit 1
  fi
  echo "$1: $(grep '^Final result:' "$1.rpt")"
}

# clean match
layout 650000u "$chain" >"$work/match.spice"
netlist n2 >"$work/match.v"
compare match

# u3 rewired to the nand2 output
layout 650000u "$chain" >"$work/swapped.spice"
netlist n1 >"$work/swapped.v"
compare swapped

# inv_0 left out of the layout
layout 650000u "$short" >"$work/missing.spice"
netlist n2 >"$work/missing.v"
compare missing

# unconnected extra input in the netlist
layout 650000u "$chain" >"$work/pins.spice"
netlist n2 enable >"$work/pins.v"
compare pins

# narrow inverter nfet in the layout
layout 420000u "$chain" >"$work/property.spice"
netlist n2 >"$work/property.v"
compare property
