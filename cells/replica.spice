.subckt replica vdd vss irep vgate vrep

* load, four rl units
xr1 vdd load1 vss sky130_fd_pr__res_high_po w=1.41 l=11.8 $ slice load unit
xr2 load1 load2 vss sky130_fd_pr__res_high_po w=1.41 l=11.8 $ unit
xr3 load2 load3 vss sky130_fd_pr__res_high_po w=1.41 l=11.8 $ unit
xr4 load3 vrep vss sky130_fd_pr__res_high_po w=1.41 l=11.8 $ unit

* half-circuit device
xm vrep vgate tail tail sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of the slice pair, body tied to its source in its own p-well

* tail, 1:1 from the feed
xc1 tail irep nout vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ a third of the slice cascode density, low vgs to give the long main device its vds
xm1 nout vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ slice main density, four times its length for matching

* wide-swing input
xrb1 irep bias1 vss sky130_fd_pr__res_high_po w=1.41 l=11.8 $ two load units at half the slice current, the slice's drop
xrb2 bias1 vbn vss sky130_fd_pr__res_high_po w=1.41 l=11.8 $ unit
xci vbn irep nin vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ as xc1
xmi nin vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ as xm1

.ends replica
