skycalbias replica current after code steps of one and eight about a mid code

.include $ROOT/cells/skycalbias.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* code 26, 27, 26, 34, 26, 24, 32, 31, 32, 24, one every 300 ns
* the steps at 1.8 and 2.1 us carry through the msb; the one at 1.5 us only sets up the next
vcode0 code0_source 0 pwl(0 0 300n 0 300.1n {vdd} 600n {vdd} 600.1n 0 2100n 0 2100.1n {vdd} 2400n {vdd} 2400.1n 0)
vcode1 code1_source 0 pwl(0 {vdd} 1500n {vdd} 1500.1n 0 2100n 0 2100.1n {vdd} 2400n {vdd} 2400.1n 0)
vcode2 code2_source 0 pwl(0 0 2100n 0 2100.1n {vdd} 2400n {vdd} 2400.1n 0)
vcode3 code3_source 0 pwl(0 {vdd} 900n {vdd} 900.1n 0 1200n 0 1200.1n {vdd} 1800n {vdd} 1800.1n 0 2100n 0 2100.1n {vdd}
+ 2400n {vdd} 2400.1n 0 2700n 0 2700.1n {vdd})
vcode4 code4_source 0 pwl(0 {vdd} 900n {vdd} 900.1n 0 1200n 0 1200.1n {vdd} 1800n {vdd} 1800.1n 0 2100n 0 2100.1n {vdd}
+ 2400n {vdd} 2400.1n 0 2700n 0 2700.1n {vdd})
vcode5 code5_source 0 pwl(0 0 900n 0 900.1n {vdd} 1200n {vdd} 1200.1n 0 1800n 0 1800.1n {vdd} 2100n {vdd} 2100.1n 0
+ 2400n 0 2400.1n {vdd} 2700n {vdd} 2700.1n 0)
rcode0 code0_source code0 50
rcode1 code1_source code1 50
rcode2 code2_source code2 50
rcode3 code3_source code3 50
rcode4 code4_source code4 50
rcode5 code5_source code5 50

* half cell on, as during every test of the search
vhalf half_source 0 {vdd}
rhalf half_source half 50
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

* replica input device copied onto a shadow device
* the drawn replica has no device probes, so its nets drive a shadow of xm's size
ecopy_vrep copy_vrep 0 xip.vrep 0 1
ecopy_vgate copy_vgate 0 xip.vgate 0 1
ecopy_tail copy_tail 0 xip.xreplica.tail 0 1
xshadow_replica copy_vrep copy_vgate copy_tail copy_tail sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.save v(vdd) v(xip.vrep) @m.xshadow_replica.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.5n 3u
let replica = @m.xshadow_replica.msky130_fd_pr__nfet_01v8_lvt[id]
wrdata step_settle.txt replica v(xip.vrep)
.endc
.end
