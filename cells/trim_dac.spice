.subckt trim_dac vdd vss iref isum b0 b1 b2 b3 b4 b5 half

* master diode
* unit 0.42/6: long for output resistance, small for a gate line under 2 pf
xm0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm5 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm7 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm8 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm9 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm10 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm11 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm12 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm13 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm14 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm15 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm16 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm17 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm18 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm19 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* base, 32 units
* unit 0.42/6, as the master
xb0 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb5 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb6 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb7 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb8 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb9 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb10 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb11 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb12 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb13 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb14 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb15 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb16 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb17 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb18 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb19 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb20 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb21 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb22 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb23 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb24 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb25 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb26 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb27 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb28 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb29 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb30 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb31 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* always on, so the base sees the same drop as a switched cell
xbp isum vdd base vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 0, 1 unit
xu0_0 c0 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1, 2 units
xu1_0 c1 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu1_1 c1 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2, 4 units
xu2_0 c2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu2_1 c2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu2_2 c2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu2_3 c2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3, 8 units
xu3_0 c3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3_1 c3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3_2 c3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3_3 c3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3_4 c3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3_5 c3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3_6 c3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3_7 c3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 4, 16 units
xu4_0 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_1 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_2 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_3 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_4 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_5 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_6 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_7 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_8 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_9 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_10 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_11 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_12 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_13 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_14 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_15 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 5, 32 units
xu5_0 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_1 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_2 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_3 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_4 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_5 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_6 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_7 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_8 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_9 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_10 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_11 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_12 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_13 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_14 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_15 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_16 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_17 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_18 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_19 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_20 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_21 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_22 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_23 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_24 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_25 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_26 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_27 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_28 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_29 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_30 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_31 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* half unit
* two units in series make half a unit and keep one unit size in the array
xh0 ch iref hmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1 hmid iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* steering pairs
* 1/0.15 switches: triode drop under 15 mv at the msb current
xs0 isum b0 c0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr0 vdd b0n c0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1 isum b1 c1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1 vdd b1n c1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 isum b2 c2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 vdd b2n c2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3 isum b3 c3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 vdd b3n c3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 isum b4 c4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 vdd b4n c4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5 isum b5 c5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr5 vdd b5n c5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsh isum half ch vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrh vdd halfn ch vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* complements
* small inverters, each drives one switch gate
xip0 b0n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin0 b0n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip1 b1n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin1 b1n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip2 b2n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin2 b2n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip3 b3n b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin3 b3n b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip4 b4n b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin4 b4n b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip5 b5n b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin5 b5n b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiph halfn half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinh halfn half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates
cwiref iref vss 60f
cwisum isum vss 30f

.ends
