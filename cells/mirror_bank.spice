.subckt mirror_bank vdd vss isum iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 irep

* master, 1 unit
* mirror unit 12/1.5 lvt: 18 um2 for matching with a 25 ns gate line, low vt
* leaves the dac about 0.7 v under isum at ss_cold
* cascode unit 12/0.5 lvt: same width, short for low vdsat in the 0.67 v stack
xpm master isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcm isum vcp master vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* output 0, 4 units
xp0_0 s0 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp0_1 s0 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp0_2 s0 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp0_3 s0 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc0_0 iout0 vcp s0 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc0_1 iout0 vcp s0 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc0_2 iout0 vcp s0 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc0_3 iout0 vcp s0 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* output 1, 4 units
xp1_0 s1 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1_1 s1 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1_2 s1 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1_3 s1 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc1_0 iout1 vcp s1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc1_1 iout1 vcp s1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc1_2 iout1 vcp s1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc1_3 iout1 vcp s1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* output 2, 4 units
xp2_0 s2 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2_1 s2 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2_2 s2 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2_3 s2 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc2_0 iout2 vcp s2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc2_1 iout2 vcp s2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc2_2 iout2 vcp s2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc2_3 iout2 vcp s2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* output 3, 4 units
xp3_0 s3 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp3_1 s3 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp3_2 s3 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp3_3 s3 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc3_0 iout3 vcp s3 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc3_1 iout3 vcp s3 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc3_2 iout3 vcp s3 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc3_3 iout3 vcp s3 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* output 4, 4 units
xp4_0 s4 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp4_1 s4 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp4_2 s4 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp4_3 s4 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc4_0 iout4 vcp s4 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc4_1 iout4 vcp s4 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc4_2 iout4 vcp s4 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc4_3 iout4 vcp s4 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* output 5, 4 units
xp5_0 s5 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp5_1 s5 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp5_2 s5 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp5_3 s5 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc5_0 iout5 vcp s5 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc5_1 iout5 vcp s5 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc5_2 iout5 vcp s5 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc5_3 iout5 vcp s5 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* output 6, 4 units
xp6_0 s6 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp6_1 s6 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp6_2 s6 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp6_3 s6 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc6_0 iout6 vcp s6 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc6_1 iout6 vcp s6 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc6_2 iout6 vcp s6 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc6_3 iout6 vcp s6 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* output 7, 4 units
xp7_0 s7 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp7_1 s7 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp7_2 s7 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp7_3 s7 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc7_0 iout7 vcp s7 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc7_1 iout7 vcp s7 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc7_2 iout7 vcp s7 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc7_3 iout7 vcp s7 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* replica feed, 1 unit
xpr srep isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcr irep vcp srep vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cascode bias
* a fifth of a unit, 5 ua
xpb nbias isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.5 nf=1 ad=0.70 as=0.70 pd=5.38 ps=5.38
* 2/2 diode and sink for 5 ua
xnd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns vcp nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak diode: vsg of a cascode plus the mirror's saturation margin
xpc vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
* route isum over a vdd plate: its capacitance to ground turns supply ripple into
* output current, about 0.01% for each 50 ff
cwisum isum vss 30f
cwvcp vcp vss 40f
cwout0 iout0 vss 20f
cwout1 iout1 vss 20f
cwout2 iout2 vss 20f
cwout3 iout3 vss 20f
cwout4 iout4 vss 20f
cwout5 iout5 vss 20f
cwout6 iout6 vss 20f
cwout7 iout7 vss 20f
cwrep irep vss 20f

.ends
