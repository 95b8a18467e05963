.subckt gain_slice vdd vss ibias inp inn outp outn

* loads
xrp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=11.8 $ 3 kohm, 1.41 um wide to match the replica's units
xrn vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=11.8 $ as xrp

* input pair
* the body is tied to the common source, so the pair needs its own p-well in deep n-well
xmp outp inp tail tail sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ minimum length for bandwidth, 5 um fingers as in the replica
xmn outn inn tail tail sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches xmp

* tail, four units
xc1 tail ibias nout vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ wide for a low vgs, which leaves the long main units their vds when hot
xc2 tail ibias nout vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ unit
xc3 tail ibias nout vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ unit
xc4 tail ibias nout vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ unit
xm1 nout vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ vdsat near 0.1 v, 128 um2 so the 1:4 ratio holds the common mode under mismatch
xm2 nout vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ unit
xm3 nout vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ unit
xm4 nout vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ unit

* wide-swing input
xrb ibias vbn vss sky130_fd_pr__res_high_po w=1.41 l=11.8 $ one load unit, its drop sets the main units' vds
xci vbn ibias nin vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ one cascode unit
xmi nin vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ one main unit

* wire estimates
cwp outp vss 4f
cwn outn vss 4f
cwt tail vss 10f
.ends gain_slice
