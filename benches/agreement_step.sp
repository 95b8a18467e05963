skycalbias tracking through a supply step, for the model's agreement

* the supply steps by 70 mV at 5 us, up from below 1.8 V and down otherwise, inside 1.62 to 1.98 V;
* two codes need about 10 us of background decisions, so the code is read at 21 us
.param swing = 0.07
.param start = {vdd < 1.8 ? min(vdd, 1.98 - swing) : max(vdd, 1.62 + swing)}
.param finish = {vdd < 1.8 ? start + swing : start - swing}
.param release = 0.1u
.param step_at = 5u
.param stop_at = 21u
.csparam stop_time = {stop_at}

.include $ROOT/cells/skycalbias.spice

vsupply supply 0 pwl(0 {start} {step_at} {start} {step_at + 10n} {finish})
rsupply supply vdd 0.5

vclock clock_source 0 pulse(0 {start} 5n 1n 1n 24n 50n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {release} 0 {release + 1n} {start})
rreset reset_source rst_n 50
vrestart restart 0 0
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
xload0 iout0 iout0 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6
xload1 iout1 iout1 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6
xload2 iout2 iout2 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6
xload3 iout3 iout3 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6
xload4 iout4 iout4 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6
xload5 iout5 iout5 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6
xload6 iout6 iout6 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6
xload7 iout7 iout7 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6

.save v(vdd) v(ready) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

.control
tran 1n $&stop_time 0 4n
set wr_singlescale
set wr_vecnames
wrdata agreement_step.txt v(vdd) v(ready) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
.end
