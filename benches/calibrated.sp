skycalbias calibrated by operating points, then one slice's gain and bandwidth and the supply ripple on the outputs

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

* bank nets copied onto shadow devices
* the drawn core has no device probes, so each bank net is copied onto a shadow device of the
* bank's size. a net is read under its schematic name and its extracted one (xbank/vcp becomes
* xbank_vcp), and the missing name floats at zero on its 1e12 resistor.
rname_master xip.xcore.xbank.master 0 1e12
rflat_master xip.xcore.xbank_master 0 1e12
ecopy_master copy_master 0 poly(2) xip.xcore.xbank.master 0 xip.xcore.xbank_master 0 0 1 1
rname_vcp xip.xcore.xbank.vcp 0 1e12
rflat_vcp xip.xcore.xbank_vcp 0 1e12
ecopy_vcp copy_vcp 0 poly(2) xip.xcore.xbank.vcp 0 xip.xcore.xbank_vcp 0 0 1 1
rname_nbias xip.xcore.xbank.nbias 0 1e12
rflat_nbias xip.xcore.xbank_nbias 0 1e12
ecopy_nbias copy_nbias 0 poly(2) xip.xcore.xbank.nbias 0 xip.xcore.xbank_nbias 0 0 1 1
rname_srep xip.xcore.xbank.srep 0 1e12
rflat_srep xip.xcore.xbank_srep 0 1e12
ecopy_srep copy_srep 0 poly(2) xip.xcore.xbank.srep 0 xip.xcore.xbank_srep 0 0 1 1
rname_s0 xip.xcore.xbank.s0 0 1e12
rflat_s0 xip.xcore.xbank_s0 0 1e12
ecopy_s0 copy_s0 0 poly(2) xip.xcore.xbank.s0 0 xip.xcore.xbank_s0 0 0 1 1
rname_s1 xip.xcore.xbank.s1 0 1e12
rflat_s1 xip.xcore.xbank_s1 0 1e12
ecopy_s1 copy_s1 0 poly(2) xip.xcore.xbank.s1 0 xip.xcore.xbank_s1 0 0 1 1
rname_s2 xip.xcore.xbank.s2 0 1e12
rflat_s2 xip.xcore.xbank_s2 0 1e12
ecopy_s2 copy_s2 0 poly(2) xip.xcore.xbank.s2 0 xip.xcore.xbank_s2 0 0 1 1
rname_s3 xip.xcore.xbank.s3 0 1e12
rflat_s3 xip.xcore.xbank_s3 0 1e12
ecopy_s3 copy_s3 0 poly(2) xip.xcore.xbank.s3 0 xip.xcore.xbank_s3 0 0 1 1
rname_s4 xip.xcore.xbank.s4 0 1e12
rflat_s4 xip.xcore.xbank_s4 0 1e12
ecopy_s4 copy_s4 0 poly(2) xip.xcore.xbank.s4 0 xip.xcore.xbank_s4 0 0 1 1
rname_s5 xip.xcore.xbank.s5 0 1e12
rflat_s5 xip.xcore.xbank_s5 0 1e12
ecopy_s5 copy_s5 0 poly(2) xip.xcore.xbank.s5 0 xip.xcore.xbank_s5 0 0 1 1
rname_s6 xip.xcore.xbank.s6 0 1e12
rflat_s6 xip.xcore.xbank_s6 0 1e12
ecopy_s6 copy_s6 0 poly(2) xip.xcore.xbank.s6 0 xip.xcore.xbank_s6 0 0 1 1
rname_s7 xip.xcore.xbank.s7 0 1e12
rflat_s7 xip.xcore.xbank_s7 0 1e12
ecopy_s7 copy_s7 0 poly(2) xip.xcore.xbank.s7 0 xip.xcore.xbank_s7 0 0 1 1
ecopy_vdd copy_vdd 0 vdd 0 1
ecopy_isum copy_isum 0 xip.xcore.isum 0 1
ecopy_irep copy_irep 0 xip.irep 0 1
ecopy_iout0 copy_iout0 0 iout0 0 1
ecopy_iout1 copy_iout1 0 iout1 0 1
ecopy_iout2 copy_iout2 0 iout2 0 1
ecopy_iout3 copy_iout3 0 iout3 0 1
ecopy_iout4 copy_iout4 0 iout4 0 1
ecopy_iout5 copy_iout5 0 iout5 0 1
ecopy_iout6 copy_iout6 0 iout6 0 1
ecopy_iout7 copy_iout7 0 iout7 0 1
* sizes as in mirror_bank
xshadow_master copy_master copy_isum copy_vdd copy_vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xshadow_master_cascode copy_isum copy_vcp copy_master copy_vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xshadow_mirror0 copy_s0 copy_isum copy_vdd copy_vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xshadow_cascode0 copy_iout0 copy_vcp copy_s0 copy_vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xshadow_mirror1 copy_s1 copy_isum copy_vdd copy_vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xshadow_cascode1 copy_iout1 copy_vcp copy_s1 copy_vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xshadow_mirror2 copy_s2 copy_isum copy_vdd copy_vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xshadow_cascode2 copy_iout2 copy_vcp copy_s2 copy_vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xshadow_mirror3 copy_s3 copy_isum copy_vdd copy_vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xshadow_cascode3 copy_iout3 copy_vcp copy_s3 copy_vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xshadow_mirror4 copy_s4 copy_isum copy_vdd copy_vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xshadow_cascode4 copy_iout4 copy_vcp copy_s4 copy_vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xshadow_mirror5 copy_s5 copy_isum copy_vdd copy_vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xshadow_cascode5 copy_iout5 copy_vcp copy_s5 copy_vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xshadow_mirror6 copy_s6 copy_isum copy_vdd copy_vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xshadow_cascode6 copy_iout6 copy_vcp copy_s6 copy_vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xshadow_mirror7 copy_s7 copy_isum copy_vdd copy_vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xshadow_cascode7 copy_iout7 copy_vcp copy_s7 copy_vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xshadow_feed copy_srep copy_isum copy_vdd copy_vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xshadow_feed_cascode copy_irep copy_vcp copy_srep copy_vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xshadow_bias_mirror copy_nbias copy_isum copy_vdd copy_vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xshadow_bias_diode copy_vcp copy_vcp copy_vdd copy_vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=2.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xshadow_sink_diode copy_nbias copy_nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xshadow_sink copy_vcp copy_nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* replica tail copied the same way, under the replica's own net names
ecopy_rep_tail copy_rep_tail 0 xip.xreplica.tail 0 1
ecopy_rep_irep copy_rep_irep 0 xip.irep 0 1
ecopy_rep_nout copy_rep_nout 0 xip.xreplica.nout 0 1
ecopy_rep_vbn copy_rep_vbn 0 xip.xreplica.vbn 0 1
xshadow_rep_main copy_rep_nout copy_rep_vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
xshadow_rep_cascode copy_rep_tail copy_rep_irep copy_rep_nout 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32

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
wrdata calibrated_slices.txt v(vdd) v(out0p) v(out0n) v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(out4p) v(out4n) v(out5p) v(out5n) v(out6p) v(out6n) v(out7p) v(out7n)
wrdata calibrated_tails.txt @m.xslice0.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice0.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice0.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice0.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice0.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice0.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice0.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice0.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice0.xc1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice0.xc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice0.xc2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice0.xc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice0.xc3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice0.xc3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice0.xc4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice0.xc4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice1.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice1.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice1.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice1.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice1.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice1.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice1.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice1.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice1.xc1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice1.xc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice1.xc2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice1.xc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice1.xc3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice1.xc3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice1.xc4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice1.xc4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice2.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice2.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice2.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice2.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice2.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice2.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice2.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice2.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice2.xc1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice2.xc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice2.xc2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice2.xc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice2.xc3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice2.xc3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice2.xc4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice2.xc4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice3.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice3.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice3.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice3.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice3.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice3.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice3.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice3.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice3.xc1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice3.xc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice3.xc2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice3.xc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice3.xc3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice3.xc3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice3.xc4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice3.xc4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice4.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice4.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice4.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice4.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice4.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice4.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice4.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice4.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice4.xc1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice4.xc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice4.xc2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice4.xc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice4.xc3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice4.xc3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice4.xc4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice4.xc4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice5.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice5.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice5.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice5.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice5.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice5.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice5.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice5.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice5.xc1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice5.xc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice5.xc2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice5.xc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice5.xc3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice5.xc3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice5.xc4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice5.xc4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice6.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice6.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice6.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice6.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice6.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice6.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice6.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice6.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice6.xc1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice6.xc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice6.xc2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice6.xc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice6.xc3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice6.xc3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice6.xc4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice6.xc4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice7.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice7.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice7.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice7.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice7.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice7.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice7.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice7.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice7.xc1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice7.xc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice7.xc2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice7.xc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice7.xc3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice7.xc3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xslice7.xc4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xslice7.xc4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xshadow_rep_main.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xshadow_rep_main.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xshadow_rep_cascode.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xshadow_rep_cascode.msky130_fd_pr__nfet_01v8_lvt[vdsat]
wrdata calibrated_bank_nets.txt v(vdd) v(copy_master) v(copy_vcp) v(copy_nbias) v(copy_srep) v(copy_s0) v(copy_s1) v(copy_s2) v(copy_s3) v(copy_s4) v(copy_s5) v(copy_s6) v(copy_s7)
wrdata calibrated_bank.txt @m.xshadow_master.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xshadow_master.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xshadow_master_cascode.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xshadow_master_cascode.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xshadow_mirror0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xshadow_mirror0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xshadow_cascode0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xshadow_cascode0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xshadow_mirror1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xshadow_mirror1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xshadow_cascode1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xshadow_cascode1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xshadow_mirror2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xshadow_mirror2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xshadow_cascode2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xshadow_cascode2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xshadow_mirror3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xshadow_mirror3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xshadow_cascode3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xshadow_cascode3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xshadow_mirror4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xshadow_mirror4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xshadow_cascode4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xshadow_cascode4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xshadow_mirror5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xshadow_mirror5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xshadow_cascode5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xshadow_cascode5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xshadow_mirror6.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xshadow_mirror6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xshadow_cascode6.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xshadow_cascode6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xshadow_mirror7.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xshadow_mirror7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xshadow_cascode7.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xshadow_cascode7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xshadow_feed.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xshadow_feed.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xshadow_feed_cascode.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xshadow_feed_cascode.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xshadow_bias_mirror.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xshadow_bias_mirror.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xshadow_bias_diode.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xshadow_bias_diode.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xshadow_sink_diode.msky130_fd_pr__nfet_01v8[vds] @m.xshadow_sink_diode.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xshadow_sink.msky130_fd_pr__nfet_01v8[vds] @m.xshadow_sink.msky130_fd_pr__nfet_01v8[vdsat]

* slice gain and bandwidth
ac dec 20 1meg 20g
let gain = db(v(out0p) - v(out0n))
wrdata calibrated_gain.txt gain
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
