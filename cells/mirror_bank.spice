* typed out by cells/mirror_bank.py, edit that and run it
.subckt mirror_bank vdd vss isum iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 irep

* master, 2 units
xpm_0 master isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit 12/2.5: 30 um2 at a low gm/id for matching, with the gate line near 25 ns
xpm_1 master isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xcm_0 isum vcp master vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit 48/0.5: wide for a low vdsat, so the master stack fits in one vsg when fast and hot
xcm_1 isum vcp master vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit

* output 0, 4 units
xp0_0 s0 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xp0_1 s0 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xp0_2 s0 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xp0_3 s0 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xc0_0 iout0 vcp s0 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit
xc0_1 iout0 vcp s0 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit
xc0_2 iout0 vcp s0 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit
xc0_3 iout0 vcp s0 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit

* output 1, 4 units
xp1_0 s1 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xp1_1 s1 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xp1_2 s1 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xp1_3 s1 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xc1_0 iout1 vcp s1 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit
xc1_1 iout1 vcp s1 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit
xc1_2 iout1 vcp s1 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit
xc1_3 iout1 vcp s1 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit

* output 2, 4 units
xp2_0 s2 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xp2_1 s2 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xp2_2 s2 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xp2_3 s2 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xc2_0 iout2 vcp s2 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit
xc2_1 iout2 vcp s2 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit
xc2_2 iout2 vcp s2 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit
xc2_3 iout2 vcp s2 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit

* output 3, 4 units
xp3_0 s3 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xp3_1 s3 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xp3_2 s3 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xp3_3 s3 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xc3_0 iout3 vcp s3 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit
xc3_1 iout3 vcp s3 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit
xc3_2 iout3 vcp s3 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit
xc3_3 iout3 vcp s3 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit

* output 4, 4 units
xp4_0 s4 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xp4_1 s4 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xp4_2 s4 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xp4_3 s4 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xc4_0 iout4 vcp s4 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit
xc4_1 iout4 vcp s4 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit
xc4_2 iout4 vcp s4 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit
xc4_3 iout4 vcp s4 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit

* output 5, 4 units
xp5_0 s5 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xp5_1 s5 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xp5_2 s5 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xp5_3 s5 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xc5_0 iout5 vcp s5 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit
xc5_1 iout5 vcp s5 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit
xc5_2 iout5 vcp s5 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit
xc5_3 iout5 vcp s5 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit

* output 6, 4 units
xp6_0 s6 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xp6_1 s6 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xp6_2 s6 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xp6_3 s6 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xc6_0 iout6 vcp s6 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit
xc6_1 iout6 vcp s6 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit
xc6_2 iout6 vcp s6 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit
xc6_3 iout6 vcp s6 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit

* output 7, 4 units
xp7_0 s7 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xp7_1 s7 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xp7_2 s7 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xp7_3 s7 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xc7_0 iout7 vcp s7 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit
xc7_1 iout7 vcp s7 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit
xc7_2 iout7 vcp s7 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit
xc7_3 iout7 vcp s7 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit

* replica feed, 2 units
xpr_0 srep isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xpr_1 srep isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xcr_0 irep vcp srep vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit
xcr_1 irep vcp srep vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ unit

* cascode bias
xpb nbias isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one mirror unit, 25 ua, so the cascode gate line settles within the start-up window
xnd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10/2 diode for 25 ua
xns vcp nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copies xnd
xpc vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=2.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ mirror length at 1.7 times its density, so the mirror's vds follows its vdsat

.ends
