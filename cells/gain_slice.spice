.subckt gain_slice vdd vss ibias inp inn outp outn

* loads
xrp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=11.8
* 3 kohm at 1.41 um wide for matching to the replica units
xrn vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=11.8
* same unit as xrp

* input pair
* body tied to the common source, so the pair needs its own p-well in deep n-well
xmp outp inp tail tail sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* minimum length for bandwidth, 5 um fingers as in the replica
xmn outn inn tail tail sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* matched to xmp

* tail, four units
xc1 tail ibias nout vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.25 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* main unit's w/l at half the length
xc2 tail ibias nout vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.25 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* unit copy
xc3 tail ibias nout vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.25 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* unit copy
xc4 tail ibias nout vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.25 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* unit copy
xm1 nout vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* wide for a vdsat of 0.11 V or less at 130 uA
xm2 nout vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* unit copy
xm3 nout vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* unit copy
xm4 nout vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* unit copy

* wide-swing input
xrb ibias vbn vss sky130_fd_pr__res_high_po w=1.41 l=11.8
* one load unit, its drop sets the main devices' vds
xci vbn ibias nin vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.25 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* one cascode unit
xmi nin vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* one main unit

* wire estimates
cwp outp vss 4f
cwn outn vss 4f
cwt tail vss 10f
.ends gain_slice
