skycalbias supply current after ready, code held and then tracking, with the synthesized search on kit transistors

.param release = 0.1u

* track rises after the held window closes, and the deck refuses an overlap. the dither steps only
* at decisions, so the third strobe always comes 0.86 us after track rises, here inside the run
.param track_rise = 3.15u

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
* track is driven directly, as restart is, because a 50 ohm feed moved idd_ua in its sixth digit
vtrack track 0 pwl(0 0 {track_rise} 0 {track_rise + 1n} {vdd})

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

.save v(vdd) v(ready) v(track) v(strobe) i(vsupply) i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) i(vmeter4) i(vmeter5) i(vmeter6) i(vmeter7)

.control
* the kit's flip-flops can resolve to the wrong state at the default tolerance, which once sent the
* synthesized search from code 24 to 40, so these runs tighten it
option reltol=1e-4
* klu halves the run time of this gate-level deck; it breaks .noise, which this deck does not run
option klu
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

* tracking: two whole decision periods, from one strobe edge to the same edge two decisions later
meas tran track_time when v(track)=$&high rise=1
let decisions_from = track_time
if window_end > track_time
  echo "track rose inside the held window"
  * past the run, so the measures below fail
  let decisions_from = 1
end
meas tran period_start when v(strobe)=$&high rise=1 td=$&decisions_from
meas tran period_end when v(strobe)=$&high rise=3 td=$&decisions_from
meas tran track_supply_average avg i(vsupply) from=$&period_start to=$&period_end
meas tran track_outputs_average avg outputs from=$&period_start to=$&period_end
let track_idd_ua = (-track_supply_average - track_outputs_average) * 1e6
echo "track_idd_ua = $&track_idd_ua"
.endc
.end
