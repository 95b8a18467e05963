skycalbias replica output with each probe on, about the binary carries, by operating points of the blocks it reads

vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* held code on the core's bit inputs, half cell off as while tracking
* vcode carries the code as a voltage, so one alter sets all six bits; the small offset keeps floor
* off the integer edges
vcode code 0 15
bcode0 b0 0 v = v(supply) * (floor(v(code) / 1 + 1e-6) - 2 * floor(v(code) / 2 + 1e-6))
bcode1 b1 0 v = v(supply) * (floor(v(code) / 2 + 1e-6) - 2 * floor(v(code) / 4 + 1e-6))
bcode2 b2 0 v = v(supply) * (floor(v(code) / 4 + 1e-6) - 2 * floor(v(code) / 8 + 1e-6))
bcode3 b3 0 v = v(supply) * (floor(v(code) / 8 + 1e-6) - 2 * floor(v(code) / 16 + 1e-6))
bcode4 b4 0 v = v(supply) * (floor(v(code) / 16 + 1e-6) - 2 * floor(v(code) / 32 + 1e-6))
bcode5 b5 0 v = v(supply) * (floor(v(code) / 32 + 1e-6) - 2 * floor(v(code) / 64 + 1e-6))
vhalf half 0 0
vprobe_up probe_up 0 0
vprobe_down probe_down 0 0

* core, replica and tap as in the whole circuit
* the reference is an ideal source at its typical current, because with cgm_ref every operating point
* needs gmin stepping and the deck takes five times as long; the overlap is read in lsb of the same current
ireference vdd iref 8.53u
xcore vdd 0 iref b0 b1 b2 b3 b4 b5 half probe_up probe_down
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 irep vrep bias_core
xreplica vdd 0 irep vgate vrep replica
xdivider vdd 0 vtap vgate divider

* output loads, 100 ua at about 0.85 v, as the slices' tail inputs
xl0 iout0 iout0 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl1 iout1 iout1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl2 iout2 iout2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl3 iout3 iout3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl4 iout4 iout4 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl5 iout5 iout5 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl6 iout6 iout6 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl7 iout7 iout7 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* klu, which gave the same overlaps; this deck runs no .noise
.option klu

.control
* codes c - 1 to c + 2 about each carry c, with each probe; c - 8 and c + 8 differ by 16 units
* and give the carry's lsb
* sources are altered in place of parameters, which saves each point a reset
op
let level = v(supply)
set supply = "$&level"
echo "code probe vrep_mv" > track_overlap.txt
foreach code 7 14 15 16 17 23 30 31 32 33 39 46 47 48 49 55
  alter vcode dc = $code
  op
  let vrep_mv = v(vrep) * 1e3
  echo "$code off $&vrep_mv" >> track_overlap.txt
end
foreach code 14 15 16 17 30 31 32 33 46 47 48 49
  alter vcode dc = $code
  alter vprobe_up dc = $supply
  op
  let vrep_mv = v(vrep) * 1e3
  echo "$code up $&vrep_mv" >> track_overlap.txt
  alter vprobe_up dc = 0
  alter vprobe_down dc = $supply
  op
  let vrep_mv = v(vrep) * 1e3
  echo "$code down $&vrep_mv" >> track_overlap.txt
  alter vprobe_down dc = 0
end
.endc
.end
