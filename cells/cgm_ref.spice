.subckt cgm_ref vdd vss iref

* nmos core, k = 8
xmn1 n1 ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ unit, 20/0.5 keeps 5.7 ua in weak inversion
xmk1 n2 ng ns vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ k device, eight separate units
xmk2 n2 ng ns vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ k device unit
xmk3 n2 ng ns vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ k device unit
xmk4 n2 ng ns vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ k device unit
xmk5 n2 ng ns vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ k device unit
xmk6 n2 ng ns vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ k device unit
xmk7 n2 ng ns vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ k device unit
xmk8 n2 ng ns vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ k device unit
xmn1c ng vbn n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ cascode, matches mn2c
xmn2c pg vbn n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ shields pg from the k drains, small so pg stays light

* source resistor, 4.25 rl units
xr1 ns r1 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ rl unit, so the target ratio tracks
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ rl unit
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ rl unit
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ rl unit
xr5 r4 vss vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ quarter unit, four in parallel
xr6 r4 vss vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ quarter unit
xr7 r4 vss vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ quarter unit
xr8 r4 vss vss sky130_fd_pr__res_high_po w=1.41 l=11.82 $ quarter unit

* pmos mirror
xmp1a p1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ unit, 1 um long for output resistance
xmp1b p1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ unit
xmp2a p2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ unit
xmp2b p2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ unit
xmp1c ng vbp p1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ cascode, shared drain keeps its well junction on ng small
xmp2c pg vbp p2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ cascode, matches mp1c

* cascode bias
xmp3 vbn pg vdd vdd sky130_fd_pr__pfet_01v8 w=2.75 l=1 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ quarter unit
xmbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5/12 leaves the k devices 0.16 v or more of vds
xmp4 nd pg vdd vdd sky130_fd_pr__pfet_01v8 w=2.75 l=1 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ quarter unit
xmd nd nd vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ weak inversion diode, so vbp ripple stays off ng
xmn3 vbp nd vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copies md, saturated with vbp down to 0.2 v
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 0.6/4 leaves the mirror about 0.19 v at ss_cold

* output, 1.5 times the core current
xmo1 po pg vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ unit
xmo2 po pg vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ unit
xmo3 po pg vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ unit
xmoc iref vbp po vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ cascode, shared drain for less well junction on iref

* start-up
xms2a sx vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 0.3 ua, two in series
xms2b su vss sx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
xms3 su ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pulls su low once ng is up
xms1 pg su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injector into pg, small drain
xms4 vbp su vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injector, vbp has no bias while the core is off

.ends
