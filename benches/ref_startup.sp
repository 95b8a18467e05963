cgm_ref start-up into a copy of the dac master diode
.param ramp=1u
.param tsample={ramp+0.8u}
.param tsettled={ramp+4u}

* supply ramp from zero
vramp src 0 pwl(0 0 {ramp} {vdd})
rsource src vdd 10

xref vdd 0 iref cgm_ref

* master diode, nine separate units as in trim_dac
vmeter iref master 0
xm0 master master 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1 master master 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 master master 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 master master 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 master master 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm5 master master 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6 master master 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm7 master master 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm8 master master 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.csparam tsample={tsample}
.csparam tsettled={tsettled}

.control
save vmeter#branch
let tstop = tsettled + 10e-9
tran 10n $&tstop 0 20n
meas tran isample find i(vmeter) at=$&tsample
meas tran ifinal find i(vmeter) at=$&tsettled
let error_pct = abs(isample - ifinal) / ifinal * 100

* a reference that never started has no final value to compare with, so it reads as 100%
if ifinal < 1e-6
  let error_pct = 100
end
let iref_ua = ifinal * 1e6
echo "error_pct = $&error_pct"
echo "iref_ua = $&iref_ua"
.endc
.end
