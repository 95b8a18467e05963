.subckt bias_core vdd vss iref b0 b1 b2 b3 b4 b5 half probe_up probe_down iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 irep
+ probe_load

* layout dummies go in a ring of unit devices around the nmos unit array and around
* the pmos mirror and cascode arrays, gates to their rails, none in the schematic
xdac vdd vss iref isum b0 b1 b2 b3 b4 b5 half probe_up probe_down probe_load irep trim_dac
xbank vdd vss isum iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 irep mirror_bank

.ends
