skycalbias whole circuit, calibration at power-up and after a restart, with its waveforms written out

.param ramp = 1u
.param release = {ramp * 1.62 / vdd}
.param restart_at = 5.2u

.include $ROOT/cells/skycalbias.spice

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

* search logic
ainputs [clk rst_n restart cmp] [clk_d rst_n_d restart_d cmp_d] logic_in
.model logic_in adc_bridge in_low=0.8 in_high=0.8 rise_delay=10p fall_delay=10p
asearch [clk_d rst_n_d restart_d cmp_d] [strobe_d half_d ready_d code5_d code4_d code3_d code2_d code1_d code0_d] search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_search_cosim.vvp"] delay=10p
aoutputs [strobe_d half_d ready_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [strobe half ready code5 code4 code3 code2 code1 code0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

xip vdd 0 code5 code4 code3 code2 code1 code0 half strobe cmp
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
set wr_singlescale
set wr_vecnames
option numdgt=7

tran 1n 9.4u
let supply = v(vdd)
let high = supply[length(supply) - 1] / 2
meas tran ready_first when v(ready)=$&high rise=1
meas tran ready_second when v(ready)=$&high rise=2
let ready_first_us = ready_first * 1e6
let ready_second_us = ready_second * 1e6
echo "ready_first_us = $&ready_first_us"
echo "ready_second_us = $&ready_second_us"
let code = (v(code0) gt high) + 2 * (v(code1) gt high) + 4 * (v(code2) gt high) + 8 * (v(code3) gt high) + 16 * (v(code4) gt high) + 32 * (v(code5) gt high)
let error_mv = (v(xip.vrep) - 2 * v(vdd) / 3) * 1e3
wrdata trace.txt v(vdd) v(rst_n) v(restart) v(ready) code error_mv
.endc
.end
