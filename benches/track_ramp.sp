skycalbias tracking the crossing through a supply ramp, then a foreground search at the final supply

* slope in mV/us, positive up, by default away from the nearer end of the supply range; the ramp
* stays inside 1.62 to 1.98 V, starting from the corner's supply
.param slope = {vdd < 1.8 ? 2 : -2}
.param swing = 0.07
.param start = {slope > 0 ? min(vdd, 1.98 - swing) : max(vdd, 1.62 + swing)}
.param finish = {slope > 0 ? start + swing : start - swing}
.param release = 0.1u
.param ramp_from = 4u
.param ramp_to = {ramp_from + swing / abs(slope) * 1e-3}
.param restart_at = {ramp_to + 2u}
.param stop_at = {restart_at + 3.6u}
.csparam stop_time = {stop_at}

.include $ROOT/cells/skycalbias.spice

vsupply supply 0 pwl(0 {start} {ramp_from} {start} {ramp_to} {finish})
rsupply supply vdd 0.5

vclock clock_source 0 pulse(0 {start} 5n 1n 1n 24n 50n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {release} 0 {release + 1n} {start})
rreset reset_source rst_n 50
vrestart restart_source 0 pwl(0 0 {restart_at} 0 {restart_at + 1n} {start} {restart_at + 200n} {start} {restart_at + 201n} 0)
rrestart restart_source restart 50
vtrack track_source 0 {start}
rtrack track_source track 50

* search logic
ainputs [clk rst_n restart track cmp] [clk_d rst_n_d restart_d track_d cmp_d] logic_in
.model logic_in adc_bridge in_low=0.8 in_high=0.8 rise_delay=10p fall_delay=10p
asearch [clk_d rst_n_d restart_d track_d cmp_d] [strobe_d half_d probe_up_d probe_down_d ready_d
+ code5_d code4_d code3_d code2_d code1_d code0_d] search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_search_cosim.vvp"] delay=10p
aoutputs [strobe_d half_d probe_up_d probe_down_d ready_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [strobe half probe_up probe_down ready code5 code4 code3 code2 code1 code0] logic_out
.model logic_out dac_bridge out_low=0 out_high={start} t_rise=100p t_fall=100p

xip vdd 0 code5 code4 code3 code2 code1 code0 half probe_up probe_down strobe cmp
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 skycalbias

* diode loads, since no slice is measured here
xload0 iout0 iout0 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6 $ the slice's cascode unit
xload1 iout1 iout1 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6
xload2 iout2 iout2 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6
xload3 iout3 iout3 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6
xload4 iout4 iout4 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6
xload5 iout5 iout5 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6
xload6 iout6 iout6 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6
xload7 iout7 iout7 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6

.save v(vdd) v(xip.vrep) v(ready) v(restart) v(probe_up) v(probe_down)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

.control
* a step of at most 4 ns gave the same codes and error as 1 ns at tt in two thirds of the time
tran 1n $&stop_time 0 4n
set wr_singlescale
set wr_vecnames
wrdata track_ramp.txt v(vdd) v(xip.vrep) v(ready) v(restart) v(probe_up) v(probe_down)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
.end
