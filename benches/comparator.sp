strongarm offset and decision time through the replica and divider source resistances

.param vcm = {2*vdd/3}
.param sweep = 8m
.param overdrive = 5m

vdd vdd 0 {vdd}

* replica side: 12 kohm, ramped up then down, then a 5 mv square for decision time
vreplica replica_source 0 pwl(0 {vcm-sweep} 0.3u {vcm-sweep} 4.8u {vcm+sweep} 5.1u {vcm+sweep} 9.6u {vcm-sweep} 9.9u {vcm-sweep}
+ 9.925u {vcm+overdrive} 10.05u {vcm+overdrive} 10.075u {vcm-overdrive} 10.2u {vcm-overdrive} 10.225u {vcm+overdrive} 10.35u {vcm+overdrive}
+ 10.375u {vcm-overdrive} 10.5u {vcm-overdrive} 10.525u {vcm+overdrive} 10.65u {vcm+overdrive} 10.675u {vcm-overdrive})
xreplica_r replica_source inp 0 sky130_fd_pr__res_high_po w=1.41 l=51

* divider side: the divider itself, 26.7 kohm at the tap
xdivider vdd 0 inn vgate divider

* strobe as in the whole circuit: one clock high in three, from a kit buffer
vclock strobe_source 0 pulse(0 {vdd} 0.1u 1n 1n 49n 150n)
rclock strobe_source strobe_in 50
xstrobe strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

xdut vdd 0 inp inn strobe cmp strongarm
xload cmp 0 0 vdd vdd cmp_load sky130_fd_sc_hd__buf_1

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.1n 10.8u
let difference = v(inp) - v(inn)
wrdata comparator.txt v(strobe) v(cmp) difference
.endc
.end
