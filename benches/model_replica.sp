skycalbias replica output against its current, and the tap, for the model

vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* replica fed as the bank feeds it, gate from its own divider
ifeed vdd feed 50u
xreplica vdd 0 feed vgate vrep replica
xdivider vdd 0 vtap vgate divider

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
.endc
.end
