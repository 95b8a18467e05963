.subckt strongarm vdd vss inp inn strobe cmp

* kickback absorbers
* 1 pf each keeps kickback through the 12k and 26.7k sources under 1 mv
xcinp inp vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcinn inn vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* tail
xtail tail strobe vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* fast edge, strength set by the input pair

* input pair
xinp first_n inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn first_p inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
* wl 2.4 um2 for an offset sigma near 3 mv, l above minimum against short-channel spread

* regenerative latch
xlatch_nn outn outp first_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_np outp outn first_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_pn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_pp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum length for regeneration speed

* regeneration slowed to about 0.1 ns
* an implicit step longer than the latch's time constant flips the sign of its growing mode, and the
* simulator then reads fast cold decisions inverted; these caps keep the time constant above its steps
xcoutn outn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcoutp outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* precharge
xpre_on outn strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_op outp strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_fn first_n strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_fp first_p strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* small, so the reset load on the latch stays light

* equal inverters on both latch outputs
* the set-reset latch loads its inputs by its stored state, so it sits behind these to keep that out of the offset
xsense_np outn_b outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_nn outn_b outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsense_pp outp_b outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_pn outp_b outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* nor set-reset latch, holds the decision while the stage precharges
* outn falls when inp is above inn, which sets held high
xset_pa set_mid outp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xset_pb held held_b set_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xset_na held outp_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xset_nb held held_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_pa reset_mid outn_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_pb held_b held reset_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_na held_b outn_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_nb held_b held vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* series pmos doubled for balanced nor edges

* output buffer
xbuf1_p held_n held vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf1_n held_n held vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuf2_p cmp held_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf2_n cmp held_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives the logic input and its wire

* wire estimates
cw_tail tail vss 3f
cw_first_n first_n vss 2f
cw_first_p first_p vss 2f
cw_outn outn vss 3f
cw_outp outp vss 3f
cw_held held vss 2f
cw_held_b held_b vss 2f
cw_outn_b outn_b vss 1f
cw_outp_b outp_b vss 1f
cw_cmp cmp vss 10f

.ends strongarm
