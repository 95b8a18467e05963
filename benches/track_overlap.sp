skycalbias replica output with each probe on, about the binary carries, by operating points

.param code = 15 up_on = 0 down_on = 0

.include $ROOT/cells/skycalbias.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* held code through the kit buffers, half cell off as while tracking
vcode0 code0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vcode1 code1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 code2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode3 code3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode4 code4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vcode5 code5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vhalf half 0 0
vprobe_up probe_up 0 {up_on * vdd}
vprobe_down probe_down 0 {down_on * vdd}
vstrobe strobe 0 0

xip vdd 0 code5 code4 code3 code2 code1 code0 half probe_up probe_down strobe cmp
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 skycalbias

* output loads, 100 ua at about 0.85 v, as the slices' tail inputs
xl0 iout0 iout0 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl1 iout1 iout1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl2 iout2 iout2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl3 iout3 iout3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl4 iout4 iout4 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl5 iout5 iout5 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl6 iout6 iout6 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl7 iout7 iout7 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
* codes c - 1 to c + 2 about each carry c, with each probe; c - 8 and c + 8 differ by 16 units
* and give the carry's lsb
echo "code probe vrep_mv" > track_overlap.txt
foreach code 7 14 15 16 17 23 30 31 32 33 39 46 47 48 49 55
  alterparam code = $code
  alterparam up_on = 0
  alterparam down_on = 0
  reset
  op
  let vrep_mv = v(xip.vrep) * 1e3
  echo "$code off $&vrep_mv" >> track_overlap.txt
end
foreach code 14 15 16 17 30 31 32 33 46 47 48 49
  alterparam code = $code
  alterparam up_on = 1
  alterparam down_on = 0
  reset
  op
  let vrep_mv = v(xip.vrep) * 1e3
  echo "$code up $&vrep_mv" >> track_overlap.txt
  alterparam up_on = 0
  alterparam down_on = 1
  reset
  op
  let vrep_mv = v(xip.vrep) * 1e3
  echo "$code down $&vrep_mv" >> track_overlap.txt
end
.endc
.end
