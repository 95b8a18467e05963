bias_core alone at a held code, eight outputs into diode loads
.param code = 26

.include $ROOT/cells/cgm_ref.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* held code, half cell off
vb0 b0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vb1 b1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vb2 b2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vb3 b3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vb4 b4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vb5 b5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vhalf half 0 0

xref vdd 0 iref cgm_ref
xcore vdd 0 iref b0 b1 b2 b3 b4 b5 half 0 0 iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 irep vdd bias_core

* output loads, 100 uA at about 0.85 V, as the slices' tail inputs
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
vmeterr irep loadr 0
xlr loadr loadr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
op
wrdata core_currents.txt i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) i(vmeter4) i(vmeter5) i(vmeter6) i(vmeter7)
let irep_ua = i(vmeterr) * 1e6
echo "irep_ua = $&irep_ua"
.endc
.end
