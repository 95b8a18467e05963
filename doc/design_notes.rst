Design notes
============

Each entry is a failure met while building the design, with its cause and fix. Figures are from schematic runs in ngspice at the corner named.

Reference (cgm_ref)
-------------------

Start-up leg never switched off
   The sense device was too weak against a 0.5 uA pull-up, so the leg kept injecting and iref moved 170 %/V. A longer pull-up and a 10/0.5 sense device fixed it (the leg now carries under 2 ppm of iref).

K devices in triode at ss_cold
   The NMOS cascode bias left the K devices 42 mV of drain-source voltage and 3 %/V of supply sensitivity. vbn now comes from a long, narrow diode (0.5/12).

PMOS cascode bias through a device in triode
   At ss_cold vbp followed the supply ripple with 13% error. vbp is now fed from a weak-inversion mirror, and a second start-up injector pulls vbp, which has no bias while the core is off.

1 MHz ripple of 0.067% at ss_cold
   Split by device, the ripple came from the PMOS gate node's capacitance, the PMOS cascode's well junction on the NMOS gate node, coupling from vbp, and the K devices' drains. Two-finger cascodes, moving a gate off the NMOS gate node and 1.5 times more core current brought it to 0.025%, still above the 0.02% share that the plan gave the reference (see open items).

NMOS cascode in triode at ss_cold
   The PMOS gate node sits at only 0.44 V there, and the first vbn diode put the cascode into triode. The vbn diode was retuned to 0.5/12.

Trim DAC and mirror bank (bias_core)
------------------------------------

The unit lines of mirror_bank.spice are typed out by cells/mirror_bank.py, which is committed beside it. In the first cut they came from a loop that was not kept.

Regular-Vt PMOS bank
   With pfet_01v8 units Vsg is 1.2 to 1.3 V, so isum sat at 0.33 V at ss_cold and the DAC sinks left saturation (I_sum ripple 0.115% against 0.06%, unit error -3.4%). The bank uses pfet_01v8_lvt, which puts isum at vdd - 0.7 to 0.94 V.

Cascodes in triode at fast and hot corners
   lvt 12/2 cascodes needed about 1 V for the two-device stack, and output ripple reached 0.08% at ff, 105 C, 1.62 V. The cascodes are 12/0.5.

Slow DAC gate line
   Units of 25 um2 gave a line time constant of 33 ns, and an 8-code step took 128 ns against 100 ns. Units of 18 um2 settle in 86 ns, at the cost of matching (tt spread 1.19% to 1.41%).

Weak vcp diode
   A 0.42/8 diode left vcp at 0.06 V and overdrove the cascode bias mirror. It is 1/2.

Spread with no room for the layout
   12/1.5 output units gave a spread of 1.95% of 2% (bank_match, 30 samples at tt). Units of 12/2.5 (30 um2) bring it to 0.83% on the schematic, under the 1.33% that leaves a third of the limit to the layout (``signoff sim signoff/skycalbias.toml bank_match --corner tt --schematic --samples 30`` on 2026-12-25 with the final cells: 0.18 to 0.83%). The larger gate line is won back by the master: two units carrying 50 uA, with each output twice the master (four units), so the line's time constant stays near 25 ns. The DAC keeps its unit, with a 9-unit master diode so that each unit carries twice the current.

Slow gate line with 12/3 units
   12/3 units put the line's time constant near 35 ns. A one-code step then left 0.058 LSB on the replica current and 0.098 LSB on vrep, which lags the current through its 12 ns RC. 12/2.5 units give 0.021 LSB (step_settle at tt, schematic).

Master stack with no room when fast and hot
   The master's gate is its cascode's drain, so its two devices share one Vsg, and at ff_hot 12/0.5 cascodes left no window. A short bias diode could not give enough Vsg once the cascodes were wide (a 0.5/0.5 diode left every mirror in triode). 48/0.5 cascodes with a low vdsat and a vcp diode at the mirror's length (1.4/2.5, about 1.7 times the mirror's density) keep every bank device 72 mV or more in saturation at every corner and crossing (calibrated bench, schematic).

Start-up slowed by the cascode gate line
   On the extracted core the start-up row read 2.29% at ss_cold with the 1 us ramp (CI run of 2026-12-25), against 0.16% on the schematic, which already had little room. The reference starts only at the end of the ramp there, and the 36 cascode gates (about 7 pF on vcp) were biased by 5 uA, so the master's cascode lagged, isum undershot to 0.36 V and the outputs still sat 2.3% high 0.8 us after the ramp. The cascode bias now carries 25 uA (xpb one mirror unit, sinks 10/2, vcp diode 7/2.5 at the same density as before), which puts the error at 0.010% on the extracted core at ss_cold and leaves vcp where it was. Supply current grows by 40 uA (two branches of 25 uA instead of 5 uA) to 282 uA at tt, and the core by 1,900 um2.

Code range overflow
   The replica's 1:1 tail mirror moved the ideal codes up to 12 to 45, which left 34 codes of spread in a 35-code window. A 9-unit master with a 27-unit base raises the unit by 11% and brings the range to 12 to 42.

No device probes in the drawn core
   The extracted core renumbers its devices, so the bank's margins cannot be read at @m probes. The calibrated bench copies each bank net onto a shadow device of the same size through a controlled source and reads the shadow's vdsat. Each net is read under its schematic name and its extracted one (xbank/s0 becomes xbank_s0), and the name that does not exist floats at zero on 1e12 ohm.

Gain slice and replica
----------------------

Regular-Vt tail
   The ibias node sat at 0.96 V (above the bank's 0.95 V compliance) and the main tail device kept -4 mV of margin at ff_hot. The tail units are lvt and 64 um wide (Vdsat 0.086 V at tt).

Wide-swing resistor of 0.7 RL
   The main tail device kept 46 mV at ff, 105 C, 1.62 V, because the resistor drop scales with the supply and Vdsat at 105 C does not. The resistor is one full RL unit, and the pair grew from 12 to 20 um to keep cascode room at ss_cold.

Replica that did not track the slices
   The replica's quarter-size tail and single feed unit differed from each slice by 2 to 4% under mismatch, which moved all the slices' common mode together. The replica keeps its quarter scale (5/0.15 input, four RL, 50 uA) with a 1:1 tail fed by two bank units, and main devices of 128/2 at the slice's density and four times its length. Their Vgs at that length is 57 mV below the slice's, which starved the main device of vds (41 mV at ss_hot), so the replica's cascodes are 48/0.25 for a low Vgs. The eight slices' mean common mode then stays within 23.6 mV of 2/3 supply over 30 samples at tt (schematic).

Next slice's tail under mismatch
   At ss, -40 C, 1.62 V with low resistors, slice 1's tail cascode kept only 45.1 mV in the worst of 30 samples, because slice 0's own 1:4 tail mirror (64/0.5 units) moved its output common mode by up to -34 mV, and slice 1 takes that as its input. Main units of 128/1 (four times the area at the same W/L) halve that, but their lower Vgs took vds from the main devices when hot (58.8 mV at ss_hot). Cascodes widened from 32/0.25 to 48/0.25 give it back. The worst of 30 samples is now 64.3 mV at ss_cold_rlow and 73.3 mV at ss_hot, and the nominal margin is 78.9 mV or more at every corner and crossing (calibrated bench, 2026-12-25, with the extracted core).

Supply ripple through the DAC's gate line
   On the extracted core the ripple figure doubled (0.048% to 0.096% at tt, 0.146% at ss_cold against 0.2%). The DAC's drain nodes follow the supply at about 9.2 mV for 10 mV of ripple, and about 59 fF of extracted wiring capacitance couples them onto iref. iref then carries 115 uV of ripple against 40 uV on the schematic. The coupling of each group grows with its unit count (about 0.55 fF a unit, 0.88 fF for the base, whose column track runs beside the iref track), so most of it sits inside the unit cell rather than along the tracks. Where in the unit cell was not isolated. The row is met at every corner and crossing.

Comparator
----------

Decisions on numerical error
   The first whole-circuit comparator read 10 mV inputs the wrong way and showed about 25 mV of apparent offset. Two causes were found. The NAND set-reset latch loaded outn and outp by its stored state, and trapezoidal integration took steps longer than the latch's regeneration, so Newton settled on either state. Equal inverters now sit between the latch outputs and a NOR set-reset latch, and every bench runs with method=gear, under which a 0.2 mV input resolves correctly (trapezoidal with reltol=1e-4 or trtol=1 also resolved it).

Inverted decisions when fast and cold
   At ff, -40 C, 1.98 V (a crossing) the comparator bench read every decision inverted, +4 mV as below and -5 mV as above, while the same cell with 10 ps steps decided correctly. The latch regenerated with a time constant of a few ps, and an implicit step longer than that gives the growing mode of the latch a negative multiplier, so the simulated latch flipped to the wrong side. A 50 fF MIM capacitor on each latch output slows regeneration to about 0.1 ns, after which 0.5 mV inputs resolve correctly at every corner with 1 ns steps. The slowest decision is now 1.5 ns (ss_cold), against 0.67 ns before. The crossing is kept as rows of the crossings configuration.

Offset sigma of 12 mV
   With mismatch on, the 2/0.15 latch NMOS carried about 11 mV of threshold sigma each, and 0.43 of it reached the input. A 12/0.5 pair and 16/0.3 latch NMOS brought the sigma to 2.71 mV at tt and 2.78 mV at ff_hot (comparator bench, 30 samples each, schematic). Single copies still reach 5.9 mV, so only the sigma is held to 5 mV.

Kickback grew with the pair
   A 16/0.5 pair kicked each input by -36 and +28 mV at the strobe. The tap, slowed by the gate filter behind it, still held 1.5 mV at the next strobe, which read as 2 mV of offset. An 11/0.5 NMOS on each input with both diffusions on the strobe gives the pair's channel charge back in opposite phase, and leaves under 0.1 mV on the tap and on vgate at every corner and crossing.

Decisions read while the latch was still resolving
   At ss_cold an input within 0.05 mV of the flip took up to 15 ns to resolve. While both latch outputs sat below the inverter thresholds, the set-reset latch saw set and reset together and cmp dipped, and a bench reading at 20 ns followed the dip. The bench reads each decision 45 ns after its strobe, where the search logic reads it. The slowest of 78 such decisions took 18 ns.

Drawn core (layout/bias_core.tcl)
---------------------------------

Empty devices from the generator
   The script's own procedures named snap and wire overrode Magic's commands of the same names, and the kit's device generator calls snap, so the devices came out empty. The procedures were renamed.

Top cell renamed on save
   Saving the .mag under a path renamed the top cell to build/layout/bias_core, and signoff found no cell bias_core. The script writes only the GDS.

Script errors that exit 0
   Magic exits 0 when a batch script stops on an error, so a broken script left an old or partial GDS. The make target deletes the GDS first, fails on an error in the log and requires the GDS to exist.

Metal 3 spacing in the bus band
   The switch tracks collided with the DAC column tracks (met3.2), and the bias tracks interleaved with the bank's isum and vcp verticals. Each switch column now sits over a DAC column on a track whose DAC track ends below the bus, and the bank is placed so that its isum and vcp verticals are the bias tracks.

Separate well net
   Once the switch block widened, the vdd strap of the switch rows missed the bank's plate, and LVS found a second supply net. The strap now joins the plate through metal 4.

Odd DAC groups
   The master (9 units), the base (27) and bit 0 are odd, and only one unit can take the array's centre. Bit 0 takes it, and one master unit and one base unit share a mirrored pair. Every other group is exactly point-symmetric.

Wire estimates refused by LVS
   The drawn cells still held their estimated wire capacitors, which LVS refuses as ideal elements. A drawn cell carries no estimate, because its extraction gives the real wiring.

Resistance-extracted node names
   The names of the pieces of a resistance-extracted net change from one extraction to the next, so a deck written against one extraction probed the wrong nodes of another. The rail run now simulates the exact netlist whose nodes it probes.

Drawn blocks (layout/strongarm.tcl, divider.tcl, replica.tcl, cgm_ref.tcl)
--------------------------------------------------------------------------

Comparator offset from the latch crossings
   The first drawn comparator read +2.59 mV of offset at tt on its extraction. The latch's cross-coupling wires cannot be mirror images of each other, so they are a translated pair, and the one of outn ran beside the strobe line and the precharge gate pads (0.90 fF from outn to strobe against 0.40 fF from outp). The PMOS row was moved up and each crossing got a grounded metal 2 shield on its outer side, so each sees vss outside and the other crossing inside. The offset is now -0.29 mV at tt.

Comparator tail gate contacts
   The generator places the gate contacts of a two-finger 0.15 um device alternately above and below, which is not mirror-symmetric. The tail is drawn as two mirrored single-finger devices with their drains toward the axis, which LVS merges into the schematic's one.

Comparator latch gates
   A 0.29 um metal 1 gate column left 5 nm slivers beside the latch devices' two gate pads, and LVS found their gates open. A metal 1 bar over the whole pad box joins them. The latch capacitors also stood too close to each other, to the outp track and to the input via stack (MIM spacing), and were moved apart.

Divider heads under a length fault
   The first divider script centred every segment on the row, so a segment shortened by a fault moved its top head off the row's head line. Every segment now hangs from one top edge and takes its bottom head down to its own join.

Replica ground strap
   Widening the replica's rows to take in their dummies left the ground strap 0.13 um from a dummy's strip (met1.2). The strap now ends 0.15 um inside the row.

Replica well
   The input device sits in a p-well tied to its source (tail) inside a deep n-well. The deep n-well's ring is on vdd, which keeps both of the well's junctions reverse biased by 1 V or more and keeps the deep n-well's junction to the substrate off the tail node.

Start-up fault and the drawn reference
   The first layout half of the start-up fault moved the sense device's gate off ng but left a lone via 2 on the ng bus, which broke the metal 3 minimum area. The patch also drops that via and the end of the bus.

Benches
-------

Measures not seen by .control
   Netlist .meas results are printed but are not vectors in .control, so the top bench's arithmetic failed. Every measure is now a meas command inside .control.

Analyses run twice
   In batch mode ngspice runs a netlist .tran again after the .control block. The second run found the co-simulation already used and simulated zeros. Every analysis now sits inside .control.

Flip-flops resolved wrongly at the default tolerance
   The whole circuit with the synthesized search on the kit's transistors (benches/top_gates.sp) stayed in its settling state after the restart at ss_cold, and its first search took 9 clocks longer than the RTL. The synthesized Verilog matched the RTL cycle for cycle in Icarus, restart included, so the netlist was right. The search alone on transistors at tt, with an ideal supply, stepped its code from 24 to 40 in the second search, and with reltol=1e-4 it stepped to 32 as it should. The kit's flip-flops had resolved to the wrong state under the default tolerance. The two gate-level benches (idle and top_gates) run with reltol=1e-4, which doubles their run time. With it, ``make top-gates`` (2026-12-25, commit abb87fb, extracted core) calibrated to code 32 with 2.12 mV of error at ss_cold and to code 20 with 5.34 mV at ff_hot, in both the first search and the one after the restart, with ready after 2.26 and 2.31 us at ss_cold and 2.44 and 2.46 us at ff_hot, the same codes and times as the RTL in the top bench.

Supply not saved in idle
   The idle deck's .save list left out v(vdd), from which it takes its threshold. It is saved.

Trial inputs rounded
   ``alter vreplica dc = $&input`` passed six digits, which rounded the comparator's trial inputs to 10 uV. Altering with the vector's name keeps full precision.

Overlap operating points with the reference in the deck
   With cgm_ref in the track_overlap deck every operating point needed gmin stepping under the kit's settings, about 100 s for the 40 points of a sample, whether the whole circuit or only the blocks that set vrep were simulated. The deck now feeds the core from an ideal source at the reference's typical current (8.53 uA at tt), sets the code by altering one source whose voltage the six bit sources decode, in place of a reset, and uses KLU. A sample takes about 11 s. Without mismatch at tt its overlaps match the whole circuit's within 0.001 LSB (1.0062 LSB at worst in both). With cgm_ref still in the deck, the blocks alone gave the whole circuit's overlaps to 0.002 LSB in two samples (signoff sim at tt, 2026-12-26). Without it the same two samples read 0.969 and 1.012 LSB against 0.940 and 0.972, because the draws follow the order of the deck's devices and the core's devices then take those that the reference's took, so only the 30 samples' worst figure compares: 0.82 LSB in run ci-1150d48 against 0.72 LSB on the whole circuit in run ci-f5b95ea.

Loose vectors between operating points
   Vectors made with let before an op are gone once the op opens its plot, so the supply level read once at the start failed every later alter. It is kept in a set variable.

Model and logic
---------------

Decisions read before the clock's updates
   The model's comparator decided on the strobe's rising edge, in the same time step as the clock edge that moves the code and the DAC current, so a decision could read the replica output of the previous code. It now decides 1 ns after the strobe, as the latch does.

Gmin stepping with the replica beside the core
   With the replica and bias_core in one deck, every DC point of the DAC characterisation needed gmin stepping under signoff's ngbehavior=hsa, which took 2.5 minutes a sweep. The replica is swept in a deck of its own, and the DAC is swept into a source held at the replica's input voltage at its crossing.

A reference that is still rising at ready
   The logic bench first ran on a typed-in parameter set with an ideal DAC. On the characterised typical set, the case with the reference rising at a 2 us time constant ends at code 49, where the crossing of the current at the last decision is 47. The current still moves about two codes between the last two decisions, so a one-code walk cannot land within one of it. The case stays in as a listed miss on the pending list. The cases at 0.2 to 1 us end within one code, and the drawn reference settles within 0.8 us of the supply ramp (startup row).

Routing violations that only the final step saw
   drt::check_drc, run as the flow's post-final-report hook, reported 520 violations (260 shorts) on a database that the router had reported clean. A new OpenROAD session that loads 6_final.odb reports none, and the same session does report shorts after two cells are moved onto each other. The cause was not found. The flow bench counts routing violations in its own session after the flow.

Unknown test of a concatenation
   In Icarus 13, $isunknown of a concatenation returned 1 with every bit known. The reset test reduces the outputs with XOR and tests that one bit.

Tracking mode
-------------

The probe is one unit of the DAC's own array on each side, so the band is two LSB wide
   A probe of exactly half an LSB leaves a band of one LSB, and any step error at a binary carry opens a gap in which the code cycles between two neighbours. The + test at code c asks whether c + 1 still reads above and the - test whether c - 1 already reads below, so the code holds while the crossing lies within one LSB of it. A step from c to c + 1 leaves the - test at c + 1 reading above as long as the two probes together exceed the step, that is while the step error e stays under 2m = 1 LSB. The unit sigma of about 3% gives the 31/32 carry, 63 switched units, a step sigma of 0.24 LSB and 0.71 LSB at three sigma. The two probe units add 0.04 LSB of sigma and the comparator's noise about 0.02 LSB, which leaves about 0.25 LSB at three sigma. Thermometer-coded MSBs (7 segments of 8 units) would bring the worst carry to 15 units and m to about 0.4 LSB, but the specification names a binary-weighted DAC and the segments need a decoder and a new steering array. Units four times larger would halve the sigma, but 25 um2 units already made the DAC's gate line too slow for an 8-code step in 100 ns (see above). The wider band costs held error: up to one LSB (11 mV at tt, code 26) plus offsets, inside the 20 mV of track_error and the 30 mV window.

Net threshold of four
   A rule of two agreeing decisions walks the code under the 4 mV that 10 mV of 1 MHz supply ripple puts at the comparator. Each test therefore keeps an up/down count that steps the code at a net four and then clears both counts, and the interval between decisions is jittered (5 to 12 clocks from an LFSR). A Python model of the rule gave a ramp error after the first step of 11.5 to 17.0 mV over the corners with a threshold of four at 2 mV/us, and up to 19.3 mV with eight, so the threshold is four. The logic bench shows the price: with 4 mV of ripple, a crossing within about 2 to 3.5 mV of a band edge can still take one step within 400 decisions. That step moves the code towards the crossing, and the foreground search leaves the crossing at least half an LSB (5 mV) inside both edges, so it is not seen on a steady supply.

Decision interval one clock long
   The gap counter started the next test on the clock after it reached zero, so decisions came 6 to 13 clocks apart instead of 5 to 12. The logic bench's interval check found it, and the counter loads one less.

A dither that ran with track low
   The first LFSR stepped on every clock from reset, so the held logic kept toggling with track low, and the idle bench on the synthesized search took about 24 minutes instead of 12. Its draws also set when the next was taken, so the mean interval came to 9.1 clocks and some gaps were rare. It now steps once a decision, which gives every gap equally often (8.5 clocks on average over its 255 draws) and leaves the logic static with track low.

irep beside iout6 and iout7
   In the drawn core irep runs beside iout6 (18.6 fF) and iout7 (7.5 fF). Before the tracking mode irep was quiet, but the - probe now switches a unit onto it at every - test. In track_quiet at tt on the extracted core, iout6 showed a 0.49% spike at probe_down's edge, 0.105% after the low-pass, against 0.004% on the schematic. irep's bank tracks now run last in each row between two vdd tracks, and a vdd metal 3 vertical separates it from iout7, which leaves 0.53 fF from irep to every output. The same bench then read 0.0186% at tt without ripple and 0.0355% at ff_hot with it (signoff sim of track_quiet on the extracted core, commit 77a9aa7), most of it a step common to all eight outputs when the - probe turns off.

Dip at the binary carries at ss_cold
   On the extracted core, track_step read 0.87 LSB beyond the final value on the step from 32 to 31 at ss_cold, 0.66 LSB from 48 to 47, and 1.18 LSB the wrong way from 31 to 32 (CI run of commit 9ae3600), against 0.20 LSB at tt and 0 at every corner on the schematic. A diagnostic run at ss_cold on the extracted core traced it. A parked bit's drain node sits at vdd less its switch's gate-source voltage (c5 at 0.604 V at code 31), while an on bit's switch is in triode below isum (c5 at 0.514 V at code 32, isum 0.595 V). A bit that turns on therefore moves its drain node down by 90 to 185 mV, and the charge of the node's extracted wiring (53 fF for bit 5) is drawn by the unit sinks instead of from isum. isum then jumps by 3.7 to 5.3 mV within 2 ns and settles over about 100 ns, which the slice tail's filter does not remove.

   The first attempt was the design as landed. A smaller switch drop cannot close the gap: the on switch leaves triode only when its threshold exceeds the bank master's source-gate voltage (1.02 V at ss_cold), whatever its size, and steering switches of 1 um length sized to each bit's current left a swing of 120 mV at ss_cold in an operating-point run on the extraction. Switches beside each unit, the review's suggestion, keep that swing and sum about the same node capacitance over a bit's units. The second attempt, which met the row, parks each bit in a PMOS diode of its own (xd0 to xd5) at the bank master's density, 0.42/2.5 a unit, so a parked drain node sits at isum's voltage and hardly moves when its bit turns on (c5 from 0.520 to 0.514 V, c0 from 0.601 to 0.594 V at ss_cold on the extraction). The half cell and the probes still park on vdd. The diodes sit in the switch block's pfet row beside each bit's inverter, and the area did not change. track_step then read 0.0007 LSB at ss_cold, 0.0004 at tt and 0.0003 at ff_hot, and at most 0.0009 LSB at the five crossings (signoff sim of track_step on the extracted core, 2026-12-26); step_settle read 0.033 LSB for one code and 0.21 LSB for eight at worst.

   The wrong-way figure, which no row holds, fell from 1.18 to 0.45 LSB at ss_cold and reads 0.51 LSB at ss_cold_rlow, on the step from 31 to 32. Its cause was not traced by a run. The likely one is the order of the edges: the bits that turn off leave isum at once, while bit 5's current reaches isum only as its parked switch turns off behind the complement inverter.

Idle bench beyond its time-out
   With the tracking logic the synthesized search has 344 cells instead of 219, and the idle bench takes about 24 minutes alone at tt instead of 12. With the three configurations side by side on every core it did not finish within signoff's 30 minutes. The bench now has a longer time-out, and CI runs the whole circuit beside the other two configurations, so that the idle bench never waits for a core. With ``option klu`` in the deck (it runs no .noise, which KLU breaks) the same bench took 13 minutes 56 seconds at tt, with up to seven other simulations sharing the eight cores, and gave the same figures to the last digit, 288.79 uA with track low and 293.87 uA with it high (signoff sim of idle, 2026-12-26). The top_gates deck outside CI takes KLU too, and was not run with it.

Supply wiring of the drawn core
-------------------------------

``make rc-extract`` extracts bias_core with wiring resistance (Magic, through signoff extract with parasitics "rc", about 67,000 resistors) and runs the core bench on that netlist at tt without mismatch. In the run of 2026-12-25 on commit abb87fb every output's mirror sources sat 0.6018 mV below the vdd port, with a worst difference of 1.1e-6 mV between outputs, and the spread was 0.0001% against 0 with capacitance only. The drop sits almost wholly in the shared path from the port to the metal 3 plate, and the point-symmetric placement gives every output the same share of the plate. The wiring therefore takes none of the third of the 2% that was kept for the layout.

Comparator spread in the model
------------------------------

The model bench once placed its 30 comparator copies in one deck and read an offset sigma of 1.84 mV at tt, against 2.71 mV from the comparator bench's 30 mismatch samples. Neither deck was wrong, and the difference was sampling error. signoff seeds mismatch sample N with seed N, while the corner header of a command bench carries seed 1 at every corner, so the copies were one set of draws at all three corners (1.84, 1.79 and 1.87 mV).

The kit draws in instance order (the first copy of a 30-copy deck had the same delvto values as the bench's sample under the same seed). One copy with its instances in the comparator bench's order, run under each of the bench's 30 sample headers, gave every offset within 0.049 mV of the bench's (half a bisection step) and a sigma of 2.712 mV, so the two bisections and the mismatched devices agree. The draws inside a deck of 30 copies were independent. The pair devices' delvto, printed from an operating point over 360 copies (seeds 1 to 12), had sigmas of 1.50 and 1.47 mV against 1.52 mV from the kit's formula, and a correlation of -0.01. A least-squares fit on the single copies gave an offset of 1.02 times the pair's threshold difference plus 0.32 times the latch NMOS difference, less 0.42 mV, with 0.15 mV of residual, and it predicted the offsets in the 30-copy decks to 0.17 mV, so the copies did not disturb one another. The pair's threshold difference had a sigma of 1.86 mV in seed 1's copies, 2.54 mV in the bench's 30 samples and 2.11 mV over the 360 copies. Those copies gave an offset sigma of 2.27 mV, and the comparator bench gave 2.36 mV over 300 samples, whose blocks of 30 ranged from 1.70 to 2.71 mV (signoff sim of comparator at tt, 2026-12-26).

The model bench now runs each copy as an ngspice run of its own, one after another, with the seed set to the copy's number from 1 to 30, so its copies are the comparator bench's samples. In signoff sim of the model bench (2026-12-26) the sigma read 2.712 mV at tt against the bench's 2.710 mV, each copy within 0.049 mV of its sample, and 2.771 mV at ff_hot against 2.785 mV, each within 0.098 mV. cal_yield stayed at 100% at both corners. The 30 runs take 23 s at tt, against 41 s for the deck of 30 copies. A sigma from 30 samples still carries about 0.3 mV of sampling error, and the tt figure lies above that of 300 samples.

Tracking in the model
---------------------

The model takes the probes, the decision rule of rtl/cal_search.sv, supply ripple at 1 MHz, each part's DAC step errors and a temperature that moves inside a run, with every parameter characterised at the corner's process and supply at several temperatures. Five things went wrong on the way (signoff sim of the model and agreement benches, 2026-12-26).

- A .spiceinit that the bench wrote into its run folder took the place of signoff's, which a command bench finds through SPICE_USERINIT_DIR. Without its ``ngbehavior=hsa`` the kit drew other mismatch values from the same seed (comparator copy 1 read -3.17 mV instead of the bench's +1.81 mV, and the copies' sigma 2.27 instead of 2.71 mV). The bench writes none now.
- Under the kit's hsa settings, with cgm_ref in the trim deck, every point of a DC sweep needed gmin stepping, about 1 s a point, whatever the step size: the code sweep in quarter codes took 4 minutes, and 9 s without hsa. With an ideal source in place of cgm_ref and KLU, the same sweep took 13 s. The reference now runs in a deck of its own (model_reference.sp), and the trim deck is fed with its current. The gains at whole codes agreed with the former sweep of whole codes through the kit buffers within 4e-6.
- A deck of five copies of bias_core took 2 minutes 26 s, because ngspice's subcircuit and parameter expansion grows with the square of the instances (3.2, 10.6 and 24.8 s for one, two and three copies). Each DAC copy is therefore a run of its own, about 10 s with KLU.
- Verilator 5.046 stopped with an internal error (V3Number, a string used as a number) when it unrolled the loop that reads the 64 gains by name. The loop bound is held in a variable, so the loop is not unrolled.
- The sweep's trace wrote a row every 20 clocks, which is one period of the 1 MHz ripple, so the plotted error showed the ripple at one phase only. It writes every 17 clocks now.

Linear interpolation over -40, 27 and 105 C put the crossing of a nominal part 0.18 codes low at -10 C and 0.002 codes at 66 C, against parameters characterised at those temperatures (tt). A fourth set at -5 C was added for the cold segment.

The agreement bench's supply step of 70 mV with track high gave the same tracked code in the model and the transistors at ss_cold (32 to 34) and ff_hot (20 to 19), and one code apart at tt (the model 26 to 24, the transistors 26 to 25), which the row allows. The DAC's and the replica's supply slopes (1.7 to 2.5 %/V and about 2.5 mV/V) were added to the model to find it, and did not change the tt result, so the cause was not found. After the step the crossing moves by about 2.1 codes, so where the band's edge falls decides between one and two steps.

The model bench was also run once at the five crossings outside CI (signoff sim of a configuration that adds the model bench to signoff/crossings.toml, 2026-12-26, on commit 6520b0b). cal_yield was 100% and track_cycle 0% at each of them. track_yield read 99.9% at ss_hot (worst 30.7 mV), 99.8% at ff_hot_rhigh (30.9 mV), and 100% at ff_cold, ss_cold_rlow and ff_hot_lowv (29.5, 27.4 and 28.2 mV). With track low no part held the window over the whole range (worst 258 to 343 mV). The window has little room. The band of one code either side, the comparator's offset and the third of the ripple that reaches vrep less 2/3 vdd add up in the held error, and one code is widest at the hot end, but no run has split the worst parts' errors into those parts.

Run times
---------

Timed once at tt on this machine, one ngspice thread each: the top bench runs 49 s, the idle bench 7.5 minutes with a 1 ns output step and 6 minutes with 10 ns (171.7 and 171.4 uA, so the bench uses 10 ns), the calibrated bench 14 s, the comparator bench 23 s (4 s after its rework into a bisection) and the startup bench about 10 s for both ramps. The first whole sign-off run took 7 minutes 52 seconds on 8 cores, led by the idle bench.

With the core extracted, the calibrated bench takes 34 s and the top bench about 100 s at tt, and the idle bench about 13 minutes since its tolerance was tightened. A run of .ci/run on a clean clone (2026-12-25, commit abb87fb, 8 cores, nothing else running) took 24 minutes 52 seconds. Outside CI, ``make top-gates`` took 34 and 35 minutes for its two corners, run side by side, and ``make rc-extract`` 7 minutes.

With the model, the logic and the flow added, a run of .ci/run on a clean clone (2026-12-25, commit 0299c2f, 8 cores, nothing else running) took 23 minutes 1 second: the crossings configuration 435 s of spec runs, and the whole circuit 763 s of spec runs, led by the idle bench (12 minutes), and 151 s of faults. The next run, on commit 243873f, took 21 minutes 39 seconds (395 s, 740 s and 134 s). Alone with ``signoff sim`` at one corner, the model bench took 58 to 100 s, the agreement bench 58 to 96 s, the logic bench 30 s (most of it the Verilator build), the reset test under a second and the flow 78 s.

With the tracking mode, a run of .ci/run on a clean clone (2026-12-26, commit 9b776ac, 8 cores, one helper's idle simulation sharing them for the first six minutes) took 45 minutes 18 seconds and ended green: the whole circuit on five cores, 2459 s of spec runs and OPEN only on track_step, beside the crossings and the core on three (both PASS). Its rows ran in row order, so the ramps started last, 30 minutes in. The tracking rows were then included first, which did not start the tracking decks first (see below).

With the dump diodes, KLU in the idle deck, and the whole circuit on six cores beside the crossings and the core on three, a run of .ci/run on a clean clone (2026-12-26, commit 49386f5, 8 cores, nothing else running) took 38 minutes 29 seconds and ended with SIGNOFF PASS on all three configurations. The whole-circuit lane took 2296 s (2008 s of spec runs and 287 s of faults), and the crossings and the core 1847 s (1795 s and 52 s). Read from the run folders' file times, the whole circuit's spec runs spent about 3300 s of one core on track_overlap (30 samples of about 110 s), 3030 s on track_ramp (six runs), 1290 s on bank_match, 1100 s on track_quiet, 970 s on the idle bench and 460 s on top, and the crossings 3860 s on their 90 mismatch samples of the calibrated deck. signoff did not start the decks in row order: the idle bench started 83 s in, the ramps 549 s in and track_overlap 1332 s in. The run is bound by core time, about 17,000 s of spec runs on 8 cores, so reaching the specification's 30 minutes needs less simulation rather than another split of the cores. A trial of track_overlap with only the blocks that set vrep (no comparator and no kit buffers) took 102 s a sample against 104 s, and one with KLU 92 s, so neither was kept.

A second clean-clone run, of commit ad0e71f (comments and docs changed since 49386f5), took 36 minutes 36 seconds with the same figures and SIGNOFF PASS on all three configurations: the whole-circuit lane 2186 s and the crossings and the core 1753 s. It ran without a copy of the locked files beside the clone, so its lock checks were not applicable.

With the tracking model and the routed search's LVS, a run of .ci/run on a clean clone (2026-12-26, commit 6520b0b, 8 cores, with the model bench run at the five crossings beside it for about 30 minutes) took 47 minutes 0 seconds and ended with SIGNOFF PASS on all three configurations. Its whole-circuit lane took 2807 s, of which the faults took 503 s, led by the model fault, because the model bench then carried the tracking model (four temperatures and 30 DAC copies) and the fault reruns it at every corner. With the tracking model moved into a bench of its own (track_model), a run on a clean clone of commit f5b95ea (8 cores, nothing else running) took 37 minutes 10 seconds with the same figures and SIGNOFF PASS on all three configurations: the whole-circuit lane 2221 s (faults 127 s), and the crossings and the core 1841 s. Alone with ``signoff sim`` at tt, the model bench took about 40 s of simulation, the track_model bench 3 minutes 16 s and the agreement bench 3 minutes 10 s. The agreement bench's supply step deck ran 183 s on SPARSE and had not ended after 5 minutes on KLU, and track_ramp at tt took 5 minutes 19 s on KLU with the figures it gives on SPARSE, so neither deck takes KLU.

With all five blocks drawn and track_overlap on the core and replica alone, a run of .ci/run on a clean clone (2026-12-26, commit 1150d48, 8 cores, nothing else running) took 28 minutes 54 seconds and ended with SIGNOFF PASS on all seven configurations. The whole-circuit lane took 1722 s, and the crossings lane 1526 s, after which the five block configurations took 65 s together. At tt alone on the five extractions (signoff sim, three runs side by side), the top bench took 119 s and the calibrated bench 41 s. A second clean-clone run, of commit d2d11f8 (docs, a comment, the plots' deep n-well layer), took 34 minutes 14 seconds with identical tables and SIGNOFF PASS on all seven configurations, its lock checks passed: the whole-circuit lane 2041 s and the crossings and blocks lane 1963 s. Every lane ran about a fifth slower than in the run of 1150d48, with the decks started in the same order, and the cause was not found. A third run, of commit e06fd12 (the layout primitives' two shared procedures with every GDS unchanged, the comparator's own row on the comparator bench, and the overlap deck's code decoded from one source), took 34 minutes 55 seconds with the same figures and SIGNOFF PASS on all seven configurations, its lock checks passed: the whole-circuit lane 2081 s and the crossings and blocks lane 2005 s. The specification's aim of 30 minutes was met in the first of the three runs and not in the other two.

Open items
----------

- The replica's own error from 2/3 vdd under mismatch (replica_error, 30 samples on the extraction, signoff sim on 2026-12-26) has a sigma of 6.19, 6.22 and 6.24 mV at tt, ss_cold and ff_hot, with a mean of -3.9 mV at tt and a worst sample of -22.0 mV at ff_hot, against 8.09 mV of sigma on the schematic at tt. The calibration sets the replica, not the slices, so this error moves the slices' common mode. slice_cm holds that at tt (12.6 mV worst of 30 samples, limit 30 mV), and no row holds it at the other corners.
- The extracted comparator alone, 30 samples at ss_cold (signoff sim of strongarm_offset on 2026-12-26), showed -3.52 mV of hysteresis in sample 23 (offset -4.54 mV) and -0.29 mV in sample 6, and at most 0.29 mV in every other sample. Its flip read -6.3 mV when each trial followed a strobe at -50 mV and -2.8 mV when it followed one at +50 mV, so the decision remembered the one before. The schematic's 30 samples at ss_cold stayed within 0 to 0.29 mV, and the extracted ones at ff_hot within 0 to 0.10 mV. The extracted couplings from the sense inverters and the set-reset latch to the latch and input nodes match between the two sides within 0.02 fF, and the cause was not found. No row judges hysteresis under mismatch. A decision near the crossing then depends on the one before by up to 3.5 mV, against the 30 mV window.
- After a 1 us supply ramp the reference's current into the master diode goes on falling slowly, from 8.654 uA at 3 us to 8.620 uA at 59 us at tt on the schematic, towards the 8.53 uA that a 100 us ramp gives, while every node of the reference holds to about 10 uV. The diode's current moves 0.4% while its gate moves 3 uV, which points at a slow state in the kit's device model rather than at the reference. The start-up rows read the settled value at ramp + 4 us and stay under 1%.

- The reference alone moves 0.025% for 10 mV of 1 MHz ripple at ss_cold, above its 0.02% share. The ripple row itself (0.2%) is met.
- The matching rows are sampled at tt. The calibrated deck under 30 samples on the extracted core (signoff sim of bank_match on 2026-12-25, commit abb87fb) gave a spread of 0.35 to 1.32% and ripple of up to 0.159% at ss_cold, and a spread of 0.19 to 0.71% and ripple of up to 0.073% at ff_hot. Cold and slow therefore leaves the least room in both figures.
- The extracted wiring couples the DAC's drain nodes onto iref (see the ripple entry above). It costs about half of the ripple figure's room at ss_cold and is not yet removed from the layout.
