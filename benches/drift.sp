skycalbias calibrated by operating points at the corner's temperature, then a temperature sweep with the code held

.param bit0 = 0 bit1 = 0 bit2 = 0 bit3 = 0 bit4 = 0 bit5 = 0 half_on = 1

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

xip vdd 0 code5 code4 code3 code2 code1 code0 half 0 0 strobe cmp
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
echo "calibrated_error_mv = $&cm_error_mv"

* the specification's temperature range with the code held
dc temp -40 105 0.5
wrdata drift_sweep.txt v(vdd) v(xip.vrep)
.endc
.end
