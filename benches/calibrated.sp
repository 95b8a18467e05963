skycalbias calibrated by operating points, then one slice's gain and bandwidth and the supply ripple on the outputs

.param bit0 = 0 bit1 = 0 bit2 = 0 bit3 = 0 bit4 = 0 bit5 = 0 half_on = 1

.include $ROOT/cells/bias_core.spice
.include $ROOT/cells/skycalbias.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* code held by sources through the kit buffers, strobe idle
vcode0 code0 0 {bit0 * vdd}
vcode1 code1 0 {bit1 * vdd}
vcode2 code2 0 {bit2 * vdd}
vcode3 code3 0 {bit3 * vdd}
vcode4 code4 0 {bit4 * vdd}
vcode5 code5 0 {bit5 * vdd}
vhalf half 0 {half_on * vdd}
vstrobe strobe 0 0

xip vdd 0 code5 code4 code3 code2 code1 code0 half strobe cmp
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 skycalbias

* output currents into the slices' diode loads
vmeter0 iout0 load0 0
vmeter1 iout1 load1 0
vmeter2 iout2 load2 0
vmeter3 iout3 load3 0
vmeter4 iout4 load4 0
vmeter5 iout5 load5 0
vmeter6 iout6 load6 0
vmeter7 iout7 load7 0

* slice under test at its input common mode, driven through 50 ohm
xcommon vdd 0 common_tap common divider
vdrive_p drive_p common dc 0 ac 0.5
vdrive_n drive_n common dc 0 ac -0.5
rdrive_p drive_p input_p 50
rdrive_n drive_n input_n 50
xslice0 vdd 0 load0 input_p input_n out0p out0n gain_slice

* next stage as its load
xslice1 vdd 0 load1 out0p out0n out1p out1n gain_slice

xslice2 vdd 0 load2 common common out2p out2n gain_slice
xslice3 vdd 0 load3 common common out3p out3n gain_slice
xslice4 vdd 0 load4 common common out4p out4n gain_slice
xslice5 vdd 0 load5 common common out5p out5n gain_slice
xslice6 vdd 0 load6 common common out6p out6n gain_slice
xslice7 vdd 0 load7 common common out7p out7n gain_slice

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* smallest code whose test current (half cell on) pulls the replica below the tap
set low = 0
set high = 63
repeat 7
  if $low < $high
    let middle = floor(($low + $high) / 2)
    let bit = middle
    let b5 = floor(bit / 32)
    let bit = bit - 32 * b5
    let b4 = floor(bit / 16)
    let bit = bit - 16 * b4
    let b3 = floor(bit / 8)
    let bit = bit - 8 * b3
    let b2 = floor(bit / 4)
    let bit = bit - 4 * b2
    let b1 = floor(bit / 2)
    let b0 = bit - 2 * b1
    alterparam bit0 = $&b0
    alterparam bit1 = $&b1
    alterparam bit2 = $&b2
    alterparam bit3 = $&b3
    alterparam bit4 = $&b4
    alterparam bit5 = $&b5
    set middle = $&middle
    reset
    op
    let below = v(xip.vrep) lt v(xip.vtap)
    if below
      set high = $middle
    else
      let next = $middle + 1
      set low = $&next
    end
  end
end

* hold the found code with the half cell off
let code = $low
let bit = code
let b5 = floor(bit / 32)
let bit = bit - 32 * b5
let b4 = floor(bit / 16)
let bit = bit - 16 * b4
let b3 = floor(bit / 8)
let bit = bit - 8 * b3
let b2 = floor(bit / 4)
let bit = bit - 4 * b2
let b1 = floor(bit / 2)
let b0 = bit - 2 * b1
alterparam bit0 = $&b0
alterparam bit1 = $&b1
alterparam bit2 = $&b2
alterparam bit3 = $&b3
alterparam bit4 = $&b4
alterparam bit5 = $&b5
alterparam half_on = 0
echo "code = $&code"
reset
op

let cm_error_mv = (v(xip.vrep) - 2 * v(vdd) / 3) * 1e3
echo "cm_error_signed_mv = $&cm_error_mv"
wrdata calibrated_currents.txt i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) i(vmeter4) i(vmeter5) i(vmeter6) i(vmeter7)
wrdata calibrated_tails.txt @m.xslice0.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice0.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xslice0.xc1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice0.xc1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xip.xreplica.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xip.xreplica.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xip.xreplica.xc1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xip.xreplica.xc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* slice gain and bandwidth
ac dec 20 1meg 20g
let gain = db(v(out0p) - v(out0n))
let drop = gain - gain[0]
meas ac bw_hz when drop = -3 fall = 1
let gain_db = gain[0]
let bw_mhz = bw_hz / 1e6
echo "gain_db = $&gain_db"
echo "bw_mhz = $&bw_mhz"

* 10 mv of supply ripple at 1 mhz
alter vdrive_p acmag = 0
alter vdrive_n acmag = 0
alter vsupply acmag = 0.01
ac lin 1 1meg 1meg
let ripple0 = mag(i(vmeter0))
let ripple1 = mag(i(vmeter1))
let ripple2 = mag(i(vmeter2))
let ripple3 = mag(i(vmeter3))
let ripple4 = mag(i(vmeter4))
let ripple5 = mag(i(vmeter5))
let ripple6 = mag(i(vmeter6))
let ripple7 = mag(i(vmeter7))
wrdata calibrated_ripple.txt ripple0 ripple1 ripple2 ripple3 ripple4 ripple5 ripple6 ripple7
.endc
.end
