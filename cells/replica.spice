.subckt replica vdd vss irep vgate vrep

* load
xr1 vdd load1 vss sky130_fd_pr__res_high_po w=1.41 l=11.8
* slice load unit
xr2 load1 load2 vss sky130_fd_pr__res_high_po w=1.41 l=11.8
* slice load unit
xr3 load2 load3 vss sky130_fd_pr__res_high_po w=1.41 l=11.8
* slice load unit
xr4 load3 vrep vss sky130_fd_pr__res_high_po w=1.41 l=11.8
* slice load unit

* half-circuit device
* body tied to source in its own p-well, as in the slice
xm vrep vgate tail tail sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* one finger of the slice pair

* tail, two units
xc1 tail irep nout vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* quarter of the slice cascode unit
xc2 tail irep nout vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit copy
xm1 nout vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* quarter of the slice main unit
xm2 nout vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* unit copy

* wide-swing input
xrb1 irep bias1 vss sky130_fd_pr__res_high_po w=1.41 l=11.8
* four load units for a quarter of the current
xrb2 bias1 bias2 vss sky130_fd_pr__res_high_po w=1.41 l=11.8
* load unit
xrb3 bias2 bias3 vss sky130_fd_pr__res_high_po w=1.41 l=11.8
* load unit
xrb4 bias3 vbn vss sky130_fd_pr__res_high_po w=1.41 l=11.8
* load unit
xci vbn irep nin vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* one cascode unit
xmi nin vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* one main unit

* wire estimates
cwr vrep vss 4f
cwt tail vss 5f
.ends replica
