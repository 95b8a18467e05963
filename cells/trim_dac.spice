* typed out by cells/trim_dac.py, edit that and run it
.subckt trim_dac vdd vss iref isum b0 b1 b2 b3 b4 b5 half probe_up probe_down probe_load irep

* master diode, 9 units
xm0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 0.42/6: long for output resistance, small for a gate line under 2 pf
xm1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xm2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xm3 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xm4 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xm5 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xm6 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xm7 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xm8 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit

* base, 27 units
xb0 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xb1 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xb2 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xb3 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xb4 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xb5 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xb6 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xb7 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xb8 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xb9 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xb10 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xb11 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xb12 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xb13 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xb14 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xb15 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xb16 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xb17 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xb18 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xb19 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xb20 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xb21 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xb22 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xb23 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xb24 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xb25 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xb26 base iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xbp isum vdd base vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, so the base sees the same drop as a switched cell

* bit 0, 1 unit
xu0_0 c0 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit

* bit 1, 2 units
xu1_0 c1 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu1_1 c1 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit

* bit 2, 4 units
xu2_0 c2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu2_1 c2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu2_2 c2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu2_3 c2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit

* bit 3, 8 units
xu3_0 c3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu3_1 c3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu3_2 c3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu3_3 c3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu3_4 c3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu3_5 c3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu3_6 c3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu3_7 c3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit

* bit 4, 16 units
xu4_0 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu4_1 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu4_2 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu4_3 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu4_4 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu4_5 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu4_6 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu4_7 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu4_8 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu4_9 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu4_10 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu4_11 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu4_12 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu4_13 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu4_14 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu4_15 c4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit

* bit 5, 32 units
xu5_0 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_1 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_2 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_3 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_4 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_5 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_6 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_7 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_8 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_9 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_10 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_11 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_12 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_13 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_14 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_15 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_16 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_17 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_18 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_19 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_20 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_21 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_22 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_23 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_24 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_25 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_26 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_27 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_28 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_29 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_30 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xu5_31 c5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit

* half unit
xh0 ch iref hmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two units in series make half a unit and keep one unit size in the array
xh1 hmid iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit

* probe cells, one unit each
xpu cu iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one lsb: a band of two lsb covers the worst carry's step error at 3 sigma
xpd cd iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit

* steering pairs
xs0 isum b0 c0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.15: triode drop under 0.1 v at the msb current
xr0 dump0 b0n c0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0
xs1 isum b1 c1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0
xr1 dump1 b1n c1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0
xs2 isum b2 c2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0
xr2 dump2 b2n c2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0
xs3 isum b3 c3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0
xr3 dump3 b3n c3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0
xs4 isum b4 c4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0
xr4 dump4 b4n c4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0
xs5 isum b5 c5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0
xr5 dump5 b5n c5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0
xsh isum half ch vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0
xrh vdd halfn ch vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0
xsu probe_load probe_up cu vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0
xru vdd probe_upn cu vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0
xsd irep probe_down cd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0
xrd vdd probe_downn cd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0

* dump diodes
xd0 dump0 dump0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/2.5 a unit, the bank master's density: a parked drain sits near isum, so turning the bit on draws no charge from isum
xd1 dump1 dump1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xd0
xd2 dump2 dump2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=2.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xd0
xd3 dump3 dump3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=2.5 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as xd0
xd4 dump4 dump4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=2.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ as xd0
xd5 dump5 dump5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.23 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 12 um is the switch row's height, so the length is cut to keep the density

* complements
xip0 b0n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small inverter, drives one switch gate
xin0 b0n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pmos width
xip1 b1n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xip0
xin1 b1n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pmos width
xip2 b2n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xip0
xin2 b2n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pmos width
xip3 b3n b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xip0
xin3 b3n b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pmos width
xip4 b4n b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xip0
xin4 b4n b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pmos width
xip5 b5n b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xip0
xin5 b5n b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pmos width
xiph halfn half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xip0
xinh halfn half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pmos width
xipu probe_upn probe_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xip0
xinu probe_upn probe_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pmos width
xipd probe_downn probe_down vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xip0
xind probe_downn probe_down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pmos width

.ends
