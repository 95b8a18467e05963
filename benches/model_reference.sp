skycalbias reference current and its supply slope for the model

.param feed = 0.8
.csparam supply_nominal = {vdd}

vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* reference into the core's master at code 0 with the half cell on, the trim current into the replica's input
* voltage at its crossing
xreference vdd 0 iref_out cgm_ref
vmeter_iref iref_out iref 0
vlow low 0 0
vhigh high 0 {vdd}
xcore vdd 0 iref low low low low low low high low low iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 irep
+ probe_load bias_core
vfeed irep 0 {feed}
vprobe_load probe_load 0 {2 * vdd / 3}

* outputs into diode loads near a slice's tail input
xload0 iout0 iout0 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload1 iout1 iout1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload2 iout2 iout2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload3 iout3 iout3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload4 iout4 iout4 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload5 iout5 iout5 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload6 iout6 iout6 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload7 iout7 iout7 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* the supply 50 mV each way, its middle point at the corner's supply
let low = supply_nominal - 0.05
let high = supply_nominal + 0.05
dc vsupply $&low $&high 0.05
let reference = i(vmeter_iref)
let supply = v(vdd)
wrdata model_supply.txt reference supply
.endc
.end
