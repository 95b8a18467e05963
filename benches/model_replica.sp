skycalbias replica output against its current, and the tap, for the model

.param probe_current = 1u
.csparam probe_sink = {probe_current}
.csparam supply_nominal = {vdd}

vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* replica fed as the bank feeds it, gate from its own divider
ifeed vdd feed 50u
xreplica vdd 0 feed vgate vrep replica
xdivider vdd 0 vtap vgate divider

* the + probe's unit, sunk at the output through the load alone
iprobe vrep 0 dc 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
dc ifeed 20u 90u 0.5u
let supply = v(vdd)
let replica = v(vrep)
let tap = v(vtap)
let feed = v(feed)
wrdata model_replica.txt supply replica tap feed
alter iprobe dc = $&probe_sink
dc ifeed 20u 90u 0.5u
let replica = v(vrep)
wrdata model_replica_probe.txt replica

* the supply 50 mV each way, without the probe; the higher supply is kept as a variable, because a
* vector does not outlive the plot of the sweep before it
alter iprobe dc = 0
let low = supply_nominal - 0.05
let high = supply_nominal + 0.05
set high_supply = $&high
alter vsupply dc = $&low
dc ifeed 20u 90u 0.5u
let supply = v(vdd)
let replica = v(vrep)
wrdata model_replica_low.txt supply replica
alter vsupply dc = $high_supply
dc ifeed 20u 90u 0.5u
let supply = v(vdd)
let replica = v(vrep)
wrdata model_replica_high.txt supply replica
.endc
.end
