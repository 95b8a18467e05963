skycalbias distributed and replica currents through tracking steps of one code at the binary carries

.include $ROOT/cells/skycalbias.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* codes 15, 16, 15, 31, 32, 31, 47, 48, 47 from 0, 300, 700, 1100, 1700, 2100, 2500, 3100 and 3500 ns
* the steps at 1100 and 2500 ns only set up the next carry, so they get 600 ns to settle
vcode_low code_low_source 0 pwl(0 {vdd} 300n {vdd} 300.1n 0 700n 0 700.1n {vdd} 1700n {vdd} 1700.1n 0 2100n 0 2100.1n {vdd}
+ 3100n {vdd} 3100.1n 0 3500n 0 3500.1n {vdd})
vcode4 code4_source 0 pwl(0 0 300n 0 300.1n {vdd} 700n {vdd} 700.1n 0 1100n 0 1100.1n {vdd} 1700n {vdd} 1700.1n 0
+ 2100n 0 2100.1n {vdd} 2500n {vdd} 2500.1n 0 3100n 0 3100.1n {vdd} 3500n {vdd} 3500.1n 0)
vcode5 code5_source 0 pwl(0 0 1700n 0 1700.1n {vdd} 2100n {vdd} 2100.1n 0 2500n 0 2500.1n {vdd})

* bits 0 to 3 move together at every step of this schedule
rcode0 code_low_source code0 50
rcode1 code_low_source code1 50
rcode2 code_low_source code2 50
rcode3 code_low_source code3 50
rcode4 code4_source code4 50
rcode5 code5_source code5 50

* half cell and probes off, as while tracking
vhalf half 0 0
vprobe_up probe_up 0 0
vprobe_down probe_down 0 0
vstrobe strobe 0 0

xip vdd 0 code5 code4 code3 code2 code1 code0 half probe_up probe_down strobe cmp
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 skycalbias

* output loads, 100 ua at about 0.85 v, as the slices' tail inputs
vmeter0 iout0 load0 0
vmeter1 iout1 load1 0
vmeter2 iout2 load2 0
vmeter3 iout3 load3 0
vmeter4 iout4 load4 0
vmeter5 iout5 load5 0
vmeter6 iout6 load6 0
vmeter7 iout7 load7 0
xl0 load0 load0 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl3 load3 load3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl4 load4 load4 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl5 load5 load5 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl6 load6 load6 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl7 load7 load7 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica input device copied onto a shadow device
* the drawn replica has no device probes, so its nets drive a shadow of xm's size
ecopy_vrep copy_vrep 0 xip.vrep 0 1
ecopy_vgate copy_vgate 0 xip.vgate 0 1
ecopy_tail copy_tail 0 xip.xreplica.tail 0 1
xshadow_replica copy_vrep copy_vgate copy_tail copy_tail sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.save i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) i(vmeter4) i(vmeter5) i(vmeter6) i(vmeter7)
+ @m.xshadow_replica.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.5n 3.9u
let replica = @m.xshadow_replica.msky130_fd_pr__nfet_01v8_lvt[id]
wrdata track_step.txt i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) i(vmeter4) i(vmeter5) i(vmeter6) i(vmeter7) replica
.endc
.end
