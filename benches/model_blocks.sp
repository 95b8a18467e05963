skycalbias trim current at every code for the model

.param dac_step_from = 24 dac_step_to = 32 feed = 0.8 reference_current = 8.5u
.csparam supply_nominal = {vdd}

* klu, because with sparse most points of these sweeps need gmin stepping under the kit's hsa settings
.option klu

vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* the reference's own current into the core, from a deck of its own, because with cgm_ref here every point
* of a sweep needs gmin stepping under the kit's hsa settings; the trim current into the replica's input voltage
* at its crossing, and the replica swept in a deck of its own as well
ireference vdd iref_out {reference_current}
vmeter_iref iref_out iref 0
xcore vdd 0 iref b0 b1 b2 b3 b4 b5 half_drive probe_up_drive probe_down_drive iout0 iout1 iout2 iout3 iout4 iout5
+ iout6 iout7 irep_out probe_load
+ bias_core
vmeter_irep irep_out irep 0
vfeed irep 0 {feed}

* code as a number, each bit ramped between neighbouring codes so that a dc sweep in quarter codes
* converges without gmin stepping; at whole codes the bits sit at the rails, as the buffers drive them
* the dc sweeps step vcode, and the transient ramps it once by eight codes in 1 ns
vcode code 0 dc 0 pwl(0 {dac_step_from} 20n {dac_step_from} 21n {dac_step_to})
bbit0 b0 0 v = {vdd} * ((floor(v(code) / 1) - 2 * floor(v(code) / 2)) + (v(code) - floor(v(code))) * ((floor((v(code) + 1) / 1) - 2 * floor((v(code) + 1) / 2)) - (floor(v(code) / 1) - 2 * floor(v(code) / 2))))
bbit1 b1 0 v = {vdd} * ((floor(v(code) / 2) - 2 * floor(v(code) / 4)) + (v(code) - floor(v(code))) * ((floor((v(code) + 1) / 2) - 2 * floor((v(code) + 1) / 4)) - (floor(v(code) / 2) - 2 * floor(v(code) / 4))))
bbit2 b2 0 v = {vdd} * ((floor(v(code) / 4) - 2 * floor(v(code) / 8)) + (v(code) - floor(v(code))) * ((floor((v(code) + 1) / 4) - 2 * floor((v(code) + 1) / 8)) - (floor(v(code) / 4) - 2 * floor(v(code) / 8))))
bbit3 b3 0 v = {vdd} * ((floor(v(code) / 8) - 2 * floor(v(code) / 16)) + (v(code) - floor(v(code))) * ((floor((v(code) + 1) / 8) - 2 * floor((v(code) + 1) / 16)) - (floor(v(code) / 8) - 2 * floor(v(code) / 16))))
bbit4 b4 0 v = {vdd} * ((floor(v(code) / 16) - 2 * floor(v(code) / 32)) + (v(code) - floor(v(code))) * ((floor((v(code) + 1) / 16) - 2 * floor((v(code) + 1) / 32)) - (floor(v(code) / 16) - 2 * floor(v(code) / 32))))
bbit5 b5 0 v = {vdd} * ((floor(v(code) / 32) - 2 * floor(v(code) / 64)) + (v(code) - floor(v(code))) * ((floor((v(code) + 1) / 32) - 2 * floor((v(code) + 1) / 64)) - (floor(v(code) / 32) - 2 * floor(v(code) / 64))))
vhalf half 0 {vdd}
rhalf half half_in 50
xbuffer_half half_in 0 0 vdd vdd half_drive sky130_fd_sc_hd__buf_2

* probes off, the + probe's sink held at the tap's voltage
vprobe_up probe_up_drive 0 0
vprobe_down probe_down_drive 0 0
vprobe_load probe_load 0 {2 * vdd / 3}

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
dc vcode 0 63 0.25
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

* each probe alone, half cell off
alter vprobe_down dc = $&supply_nominal
dc vcode 16 40 8
let reference = i(vmeter_iref)
let trimmed = i(vmeter_irep)
wrdata model_probe_down.txt reference trimmed
alter vprobe_down dc = 0
alter vprobe_up dc = $&supply_nominal
dc vcode 16 40 8
let reference = i(vmeter_iref)
let sink = i(vprobe_load)
wrdata model_probe_up.txt reference sink
alter vprobe_up dc = 0

* trim current at code 32 against the supply, 50 mV each way, with the reference held
alter vhalf dc = $&supply_nominal
alter vcode dc = 32
let low = supply_nominal - 0.05
let high = supply_nominal + 0.05
dc vsupply $&low $&high 0.05
let reference = i(vmeter_iref)
let trimmed = i(vmeter_irep)
let supply = v(vdd)
wrdata model_dac_supply.txt reference trimmed supply

* eight-code step of the trim current, for its time constant
tran 1n 170n
let trimmed = i(vmeter_irep)
wrdata model_step.txt trimmed
.endc
.end
