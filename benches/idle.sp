skycalbias supply current after ready, with the synthesized search on kit transistors

.param release = 0.1u

.include $ROOT/cells/skycalbias.spice
.include $ROOT/build/synth/cal_search.spice

* supply already up
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

vclock clock_source 0 pulse(0 {vdd} 5n 1n 1n 24n 50n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
rreset reset_source rst_n 50
vrestart restart 0 0
vtrack track 0 0

xlogic vdd 0 clk rst_n restart track cmp strobe half probe_up probe_down code5 code4 code3 code2 code1 code0 ready
+ cal_search

xip vdd 0 code5 code4 code3 code2 code1 code0 half probe_up probe_down strobe cmp
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 skycalbias

* loads on their own supply, so only the output currents cross from the ip
vreceiver receiver 0 {vdd}
vmeter0 iout0 load0 0
vmeter1 iout1 load1 0
vmeter2 iout2 load2 0
vmeter3 iout3 load3 0
vmeter4 iout4 load4 0
vmeter5 iout5 load5 0
vmeter6 iout6 load6 0
vmeter7 iout7 load7 0
xcommon receiver 0 common_tap common divider
xslice0 receiver 0 load0 common common out0p out0n gain_slice
xslice1 receiver 0 load1 common common out1p out1n gain_slice
xslice2 receiver 0 load2 common common out2p out2n gain_slice
xslice3 receiver 0 load3 common common out3p out3n gain_slice
xslice4 receiver 0 load4 common common out4p out4n gain_slice
xslice5 receiver 0 load5 common common out5p out5n gain_slice
xslice6 receiver 0 load6 common common out6p out6n gain_slice
xslice7 receiver 0 load7 common common out7p out7n gain_slice

.save v(vdd) v(ready) i(vsupply) i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) i(vmeter4) i(vmeter5) i(vmeter6) i(vmeter7)

.control
* the kit's flip-flops can resolve to the wrong state at the default tolerance, which once sent the
* synthesized search from code 24 to 40, so these runs tighten it
option reltol=1e-4
tran 10n 4.2u
let supply = v(vdd)
let high = supply[length(supply) - 1] / 2
meas tran ready_time when v(ready)=$&high rise=1
let window_start = ready_time + 50e-9
let window_end = ready_time + 300e-9
meas tran supply_average avg i(vsupply) from=$&window_start to=$&window_end
let outputs = i(vmeter0) + i(vmeter1) + i(vmeter2) + i(vmeter3) + i(vmeter4) + i(vmeter5) + i(vmeter6) + i(vmeter7)
meas tran outputs_average avg outputs from=$&window_start to=$&window_end
let idd_ua = (-supply_average - outputs_average) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
