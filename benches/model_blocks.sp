skycalbias reference and trim current at every code for the model

.param dac_step_from = 24 dac_step_to = 32 feed = 0.8
.csparam supply_nominal = {vdd}

vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* reference into the core, the trim current into the replica's input voltage at its crossing
* the replica itself is swept in a deck of its own, because with it every code needs gmin stepping
xreference vdd 0 iref_out cgm_ref
vmeter_iref iref_out iref 0
xcore vdd 0 iref b0 b1 b2 b3 b4 b5 half_drive 0 0 iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 irep_out vdd
+ bias_core
vmeter_irep irep_out irep 0
vfeed irep 0 {feed}

* code as a number, split into bits through the kit buffers
* the dc sweeps step vcode, and the transient steps it once by eight codes
vcode code 0 dc 0 pwl(0 {dac_step_from} 20n {dac_step_from} 20.1n {dac_step_to})
bbit0 code0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bbit1 code1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bbit2 code2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bbit3 code3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bbit4 code4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bbit5 code5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
rbit0 code0 code0_in 50
rbit1 code1 code1_in 50
rbit2 code2 code2_in 50
rbit3 code3 code3_in 50
rbit4 code4 code4_in 50
rbit5 code5 code5_in 50
vhalf half 0 {vdd}
rhalf half half_in 50
xbuffer_b0 code0_in 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xbuffer_b1 code1_in 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuffer_b2 code2_in 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuffer_b3 code3_in 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xbuffer_b4 code4_in 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
xbuffer_b5 code5_in 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
xbuffer_half half_in 0 0 vdd vdd half_drive sky130_fd_sc_hd__buf_2

* outputs into diode loads near a slice's tail input
xload0 iout0 iout0 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload1 iout1 iout1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload2 iout2 iout2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload3 iout3 iout3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload4 iout4 iout4 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload5 iout5 iout5 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload6 iout6 iout6 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload7 iout7 iout7 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* every code with the half cell on, then a few with it off
dc vcode 0 63 1
let reference = i(vmeter_iref)
let trimmed = i(vmeter_irep)
let supply = v(vdd)
wrdata model_codes_on.txt reference trimmed supply
alter vhalf dc = 0
dc vcode 16 40 8
let reference = i(vmeter_iref)
let trimmed = i(vmeter_irep)
let supply = v(vdd)
wrdata model_codes_off.txt reference trimmed supply

* reference against the supply, 50 mV each way
alter vhalf dc = $&supply_nominal
alter vcode dc = 0
let low = supply_nominal - 0.05
let high = supply_nominal + 0.05
dc vsupply $&low $&high 0.05
let reference = i(vmeter_iref)
let supply = v(vdd)
wrdata model_supply.txt reference supply

* eight-code step of the trim current, for its time constant
tran 1n 170n
let trimmed = i(vmeter_irep)
wrdata model_step.txt trimmed
.endc
.end
