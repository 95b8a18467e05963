# circuit 1 is the layout and circuit 2 the netlist, which flow/flow_lvs.py relies on
set layout [readnet spice $::env(LVS_LAYOUT)]
set netlist [readnet spice $::env(LVS_CELLS)]
readnet verilog $::env(LVS_NETLIST) $netlist

lvs "$layout $::env(LVS_DESIGN)" "$netlist $::env(LVS_DESIGN)" $::env(LVS_SETUP) $::env(LVS_REPORT) -json
