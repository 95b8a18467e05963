cgm_ref start-up into bias_core
.param ramp=1u
.param tsample={ramp+0.8u}
.param tsettled={ramp+4u}


* supply ramp from zero
vramp src 0 pwl(0 0 {ramp} {vdd})
rsource src vdd 10

xref vdd 0 iref cgm_ref
xcore vdd 0 iref 0 0 0 0 0 0 0 0 0 iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 irep vdd bias_core

* output loads, 100 uA at about 0.85 V
vmeter iout0 load0 0
xl0 load0 load0 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl1 iout1 iout1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl2 iout2 iout2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl3 iout3 iout3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl4 iout4 iout4 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl5 iout5 iout5 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl6 iout6 iout6 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl7 iout7 iout7 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlr irep irep 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference alone on a steady supply, into a master-sized diode
vsteady steady 0 dc {vdd} ac 0.01
xalone steady 0 ialone cgm_ref
vmeter2 ialone master 0
xmaster master master 0 0 sky130_fd_pr__nfet_01v8 w=8.4 l=6 ad=2.436 as=2.436 pd=17.38 ps=17.38

.csparam tsample={tsample}
.csparam tsettled={tsettled}

.control
save vmeter#branch vmeter2#branch
let tstop = tsettled + 10e-9
tran 2n $&tstop 0 20n
meas tran isample find i(vmeter) at=$&tsample
meas tran ifinal find i(vmeter) at=$&tsettled
let error_pct = abs(isample - ifinal) / ifinal * 100

* an output that never started has no final value to compare with, so it reads as 100%
if ifinal < 1e-6
  let error_pct = 100
end
echo "error_pct = $&error_pct"

op
let inominal = i(vmeter2)
set inominal = "$&inominal"
dc vsteady 1.62 1.98 0.36
let iswept = i(vmeter2)
let iref_ppv_pct = abs(iswept[1] - iswept[0]) / $inominal / 0.36 * 100
echo "iref_ppv_pct = $&iref_ppv_pct"

ac lin 1 1meg 1meg
let ripple_ref_pct = mag(i(vmeter2)) / $inominal * 100
echo "ripple_ref_pct = $&ripple_ref_pct"
.endc
.end
