skycalbias whole circuit with the synthesized search on kit transistors, calibration at power-up and after a restart

.param ramp = 1u
.param release = {ramp * 1.62 / vdd}
.param restart_at = 5.2u

.include $ROOT/cells/skycalbias.spice
.include $ROOT/build/synth/cal_search.spice

* supply ramp from zero through the package
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 0.5

* reset released where the ramp crosses 1.62 V, never detected on the supply
vclock clock_source 0 pulse(0 {vdd} 5n 1n 1n 24n 50n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
rreset reset_source rst_n 50
vrestart restart_source 0 pwl(0 0 {restart_at} 0 {restart_at + 1n} {vdd} {restart_at + 200n} {vdd} {restart_at + 201n} 0)
rrestart restart_source restart 50
vtrack track 0 0

* search logic as synthesized, on the kit's standard-cell transistors
xlogic vdd 0 clk rst_n restart track cmp strobe half probe_up probe_down code5 code4 code3 code2 code1 code0 ready
+ cal_search

xip vdd 0 code5 code4 code3 code2 code1 code0 half probe_up probe_down strobe cmp
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 skycalbias

* eight gain slices as loads, inputs at their common mode
xcommon vdd 0 common_tap common divider
xslice0 vdd 0 iout0 common common out0p out0n gain_slice
xslice1 vdd 0 iout1 common common out1p out1n gain_slice
xslice2 vdd 0 iout2 common common out2p out2n gain_slice
xslice3 vdd 0 iout3 common common out3p out3n gain_slice
xslice4 vdd 0 iout4 common common out4p out4n gain_slice
xslice5 vdd 0 iout5 common common out5p out5n gain_slice
xslice6 vdd 0 iout6 common common out6p out6n gain_slice
xslice7 vdd 0 iout7 common common out7p out7n gain_slice

.save v(vdd) v(rst_n) v(restart) v(ready) v(xip.vrep)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

.control
* the kit's flip-flops can resolve to the wrong state at the default tolerance, which once sent the
* synthesized search from code 24 to 40, so these runs tighten it
option reltol=1e-4
* klu halves the run time of this gate-level deck; it breaks .noise, which this deck does not run
option klu
tran 1n 9.4u

let supply = v(vdd)
let high = supply[length(supply) - 1] / 2
meas tran release_time when v(rst_n)=$&high rise=1
meas tran restart_time when v(restart)=$&high rise=1
meas tran ready_first when v(ready)=$&high rise=1
meas tran ready_second when v(ready)=$&high rise=2

* each search read 0.2 us before the next event
let settled = vector(2)
let settled[0] = restart_time - 0.2e-6
let settled[1] = 9.2e-6
let ready_us = vector(2)
let ready_us[0] = (ready_first - release_time) * 1e6
let ready_us[1] = (ready_second - restart_time) * 1e6

let search = 0
repeat 2
  let start = settled[search] - 0.1e-6
  let stop = settled[search]
  meas tran vrep_average avg v(xip.vrep) from=$&start to=$&stop
  meas tran supply_average avg v(vdd) from=$&start to=$&stop
  meas tran bit0 find v(code0) at=$&stop
  meas tran bit1 find v(code1) at=$&stop
  meas tran bit2 find v(code2) at=$&stop
  meas tran bit3 find v(code3) at=$&stop
  meas tran bit4 find v(code4) at=$&stop
  meas tran bit5 find v(code5) at=$&stop
  let code = (bit0 gt high) + 2 * (bit1 gt high) + 4 * (bit2 gt high) + 8 * (bit3 gt high) + 16 * (bit4 gt high) + 32 * (bit5 gt high)
  let cm_error_mv = abs(vrep_average - 2 * supply_average / 3) * 1e3
  let ready = ready_us[search]
  echo "code = $&code"
  echo "cm_error_mv = $&cm_error_mv"
  echo "ready_us = $&ready"
  let search = search + 1
end
.endc
.end
