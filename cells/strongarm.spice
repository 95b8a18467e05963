.subckt strongarm vdd vss inp inn strobe cmp

* input capacitors
xcinp inp vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pf, vrep settles in 12 ns through the replica's 12k
xcinn inn vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pf, equal to inp so kickback stays common mode

* tail
xtail tail strobe vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast edge, strength set by the input pair

* input pair
xinp first_n inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 6 um2, pair offset sigma about 2.1 mv
xinn first_p inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 6 um2, l above minimum against short-channel spread

* kickback cancellation
* each device is on while the strobe is low and gives back to its input the channel charge that the pair draws at
* the strobe, so the kick is gone within 2 ns and the tap and vgate hold under 0.1 mv of it at the next strobe
xcancel_p strobe inp strobe vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 $ pair length, so its charge tracks the pair's over corners
xcancel_n strobe inn strobe vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 $ 1 um narrower than the pair because both overlaps swing the full supply

* regenerative latch
xlatch_nn outn outp first_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 4.8 um2, about 0.3 of its mismatch reaches the input
xlatch_np outp outn first_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 4.8 um2, latch share of offset sigma about 0.8 mv
xlatch_pn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hardly reaches the input, 0.3 um keeps even that small
xlatch_pp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xlatch_pn

* regeneration slowed to about 0.1 ns
* an implicit step longer than the latch's time constant flips the sign of its growing mode, and the
* simulator then reads fast cold decisions inverted, so these capacitors keep the time constant above its steps
xcoutn outn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 ff, ff_cold decides as with 0.1 ns steps
xcoutp outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 ff, matches xcoutn

* precharge
xpre_on outn strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, so the reset load on the latch stays light
xpre_op outp strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xpre_on
xpre_fn first_n strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets first_n well inside the 100 ns low phase
xpre_fp first_p strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xpre_fn

* equal inverters on both latch outputs
* the set-reset latch loads its inputs by its stored state, so it sits behind these to keep that out of the offset
xsense_np outn_b outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nmos width for a mid-supply threshold
xsense_nn outn_b outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on outn
xsense_pp outp_b outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xsense_np
xsense_pn outp_b outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xsense_nn

* nor set-reset latch, holds the decision while the stage precharges
* outn falls when inp is above inn, which sets held high
xset_pa set_mid outp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pmos doubled for balanced nor edges
xset_pb held held_b set_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pmos doubled
xset_na held outp_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xset_nb held held_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xreset_pa reset_mid outn_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pmos doubled
xreset_pb held_b held reset_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pmos doubled
xreset_na held_b outn_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xreset_nb held_b held vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

* output buffer
xbuf1_p held_n held vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on held
xbuf1_n held_n held vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on held
xbuf2_p cmp held_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the logic input and its wire
xbuf2_n cmp held_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the logic input and its wire

.ends strongarm
