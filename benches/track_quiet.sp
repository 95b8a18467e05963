skycalbias distributed currents while tracking holds the code on a steady supply

* ripple amplitude in volts at 1 MHz; track rises after a whole ripple period is recorded with the code held
.param ripple = 0
.param release = 0.1u
.param track_at = 5u
.param stop_at = {track_at + 7u}
.csparam stop_time = {stop_at}

.include $ROOT/cells/skycalbias.spice

vsupply supply 0 sin({vdd} {ripple} 1meg)
rsupply supply vdd 0.5

vclock clock_source 0 pulse(0 {vdd} 5n 1n 1n 24n 50n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
rreset reset_source rst_n 50
vrestart restart 0 0
vtrack track_source 0 pwl(0 0 {track_at} 0 {track_at + 1n} {vdd})
rtrack track_source track 50

* search logic
ainputs [clk rst_n restart track cmp] [clk_d rst_n_d restart_d track_d cmp_d] logic_in
.model logic_in adc_bridge in_low=0.8 in_high=0.8 rise_delay=10p fall_delay=10p
asearch [clk_d rst_n_d restart_d track_d cmp_d] [strobe_d half_d probe_up_d probe_down_d ready_d
+ code5_d code4_d code3_d code2_d code1_d code0_d] search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_search_cosim.vvp"] delay=10p
aoutputs [strobe_d half_d probe_up_d probe_down_d ready_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [strobe half probe_up probe_down ready code5 code4 code3 code2 code1 code0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

xip vdd 0 code5 code4 code3 code2 code1 code0 half probe_up probe_down strobe cmp
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 skycalbias

* diode loads behind current meters
vmeter0 iout0 load0 0
vmeter1 iout1 load1 0
vmeter2 iout2 load2 0
vmeter3 iout3 load3 0
vmeter4 iout4 load4 0
vmeter5 iout5 load5 0
vmeter6 iout6 load6 0
vmeter7 iout7 load7 0
xload0 load0 load0 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6 $ the slice's cascode unit
xload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6
xload2 load2 load2 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6
xload3 load3 load3 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6
xload4 load4 load4 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6
xload5 load5 load5 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6
xload6 load6 load6 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6
xload7 load7 load7 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6

.save v(vdd) v(ready) v(track) v(probe_up) v(probe_down) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) i(vmeter4) i(vmeter5) i(vmeter6) i(vmeter7)

.control
tran 1n $&stop_time
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata track_quiet.txt v(vdd) v(ready) v(track) v(probe_up) v(probe_down)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) i(vmeter4) i(vmeter5) i(vmeter6) i(vmeter7)
.endc
.end
