Design review
=============

The plan was worked through against the requirements before design started, and again by a second reading later. Each finding below names the case that failed on the plan, what was changed, and what shows it now.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The model's 30 comparator and divider copies come from a corner section whose mismatch switch is off, so every copy is the same and the yield reads 100% on systematic error alone.
     - serious
     - The model bench builds its mismatch deck from a copy of the header with the switch on, prints the fitted sigmas and fails when the copies have no spread.
     - model bench (comparator_sigma_mv, divider_sigma_mv, and a failure when the copies show no spread)
   * - R2
     - At ff_hot a 100 us ramp sampled 0.8 us after 1.62 V still sits 0.34 V below the final supply, and a 6 %/V reference misses the 2% start-up row.
     - serious
     - The start-up row samples 0.8 us after the ramp ends, and cgm_ref is cascoded (0.45 to 0.83 %/V over the corners).
     - startup bench at every corner and both ramps, its iref_ppv_pct figure
   * - R3
     - At ss_cold the supply reaches 1.62 V only at the end of the ramp, so a reset detected on the supply never fires.
     - serious
     - The top bench drives rst_n at ramp x 1.62 / vdd and measures ready from the rst_n and restart edges.
     - top bench, ready_time at ss_cold
   * - R4
     - With body effect the lvt pair needs about 0.84 V of Vgs at ss_cold, which pushes the tail out of saturation.
     - serious
     - Pair body tied to its source in its own p-well, lvt tail units sized for a Vdsat near 0.1 V, wide-swing bias taken from one load unit.
     - tail_margin row (calibrated bench) at every corner
   * - R5
     - Kickback from the comparator through a shared tap moves the replica gate by tens of mV.
     - serious
     - The replica gate has its own RC-filtered tap, and each comparator input carries 1 pF of MIM capacitance.
     - comparator bench (comparator_offset row), cm_error at every corner
   * - R6
     - The wide K = 8 device's drain capacitance couples 1 MHz supply ripple into the reference.
     - serious
     - NMOS pair cascoded, two-finger devices on the PMOS gate node (about 3 fF).
     - ripple row; ripple_ref_pct of cgm_ref alone in the startup bench
   * - R7
     - A slow DAC gate line reads low current during the coarse phase, and an up-only fine phase then ends 8 codes off.
     - serious
     - iref of about 20 units, the fine phase retests the bracket's lower edge and walks either way.
     - startup row, ready_time; logic bench cases with a reference rising at time constants of 0.2 to 2 us (the 2 us case is a listed miss, see the pending list)
   * - R8
     - With every test above, the bracket end wraps from 64 to code 0.
     - minor
     - The code is clamped to 0 and 63.
     - logic bench cases stuck above and stuck below, and crossings at codes 0, 1, 7, 8, 9, 55, 56, 57, 62 and 63
   * - R9
     - A search released on a slow ramp freezes the code for a lower supply.
     - minor
     - rst_n or restart must follow a settled supply.
     - datasheet rule; logic bench case of a 100 us ramp followed by a restart
   * - R10
     - The CI time tally left out faults and the mismatch runs.
     - minor
     - Faults aim at short benches, idle starts with the supply up, top and idle were timed.
     - times in the design notes
   * - R11
     - The DAC master gate line was under-counted.
     - minor
     - 117 NMOS units of 2.5 um2 put 1.7 pF on the line, and a code step settles to 0.1 LSB in 95 ns or less.
     - DAC step settling run (outside CI), cm_error at every corner
   * - R12
     - bank_match at a mid code reads the spread low.
     - minor
     - bank_match trims each sample with the same DC search as the calibrated bench.
     - bank_match bench (current_match row)

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Slow transistors with low resistors: calibration raises the current as the resistors fall, so the tail needs more headroom while the lvt pair is slow.
     - serious
     - The slice pair is 20 um and the tail units are lvt with a Vdsat near 0.1 V. At ss, -40 C, 1.62 V with low resistors the tail keeps 81 mV.
     - crossing_tail_margin row of the crossings configuration (81 mV at ss_cold_rlow)
   * - S2
     - The matching row can pass on the schematic while unshared supply wiring in the drawn bank adds about 1% per millivolt of rail difference.
     - serious
     - Output units sized for at most 1.33% on the schematic, which leaves a third of the 2% to the layout. The drawn bank is common-centroid under one supply plate, and every output's units have the same via stack to it.
     - current_match and core_match on the extracted core in CI; the resistance extraction of ``make rc-extract`` (worst source-rail difference between outputs 1.1e-6 mV)

Review of the first cut
-----------------------

The first cut met every transistor row on the schematic. It was then read netlist by netlist and exercised by short runs with mismatch on, at the corners and at the crossings. The cases below are what the rows of the first cut did not see.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With mismatch on, the comparator's offset had a sigma of 10.8 to 12.5 mV at tt and ff_hot against a budget of 8 mV, set by the 2/0.15 latch devices. The nominal offset row sees systematic offset only.
     - serious
     - Larger input pair and latch. The yield budget now takes a sigma of at most 5 mV.
     - comparator_sigma row (30 samples at tt and ff_hot)
   * - F2
     - Mismatch between the replica's quarter-size tail mirror and feed and each slice moved the slices' common mode together by a sigma of about 20 mV, and the next slice's tail cascode kept 31 to 42 mV at ss, -40 C, 1.62 V with low resistors.
     - serious
     - The replica keeps its quarter scale, with a tail mirror of several times the gate area at the slice's current density and a feed of more bank units inside the common-centroid array.
     - slice_cm row (30 samples at tt), crossing_tail_margin_mismatch row (30 samples at ss_cold_rlow)
   * - F3
     - current_match read 1.95% of 2% on the schematic, which leaves the drawn bank well under a millivolt of rail difference to spend.
     - serious
     - Larger output units, with the gate line's speed won back by the master's current density. The bank is drawn common-centroid with symmetric rails.
     - current_match and core_match on the extracted core, step_settle row
   * - F4
     - The master cascode sat in triode at ff_hot (-66 mV of margin) and at the fast, 105 C, 1.62 V crossing.
     - serious
     - A cascode bias diode at the cascode's length and a few times its current density.
     - bank_margin row at every corner and crossing
   * - F5
     - Ready rose on the clock that turned the half cell off, so the outputs still moved by about 0.8% after ready.
     - minor
     - Ready rises two clocks after the half cell turns off.
     - ready_time at every corner; logic bench check on every search that ready follows the last decision and two clocks of the half cell off
   * - F6
     - The comparator bench averaged its two flips and timed only decisions that changed the output, so neither hysteresis nor a one-sided failure showed.
     - minor
     - The bench sweeps 45 mV each way, prints the hysteresis and times both edges at 5 mV beyond each sample's own offset.
     - comparator bench (offset_mv, hysteresis_mv, decision_ns)
   * - F7
     - With the code held, the calibrated error drifts by about -1.7 mV/K at tt.
     - minor
     - Background retrim is later work. The datasheet states the temperature change that leaves the 30 mV window.
     - datasheet, temperature drift with the code held at tt, ss_cold and ff_hot
   * - F8
     - Mismatch moved the calibrated code by a sigma of about 3.5 codes, and the fast, 105 C, 1.62 V crossing calibrates at code 10.
     - minor
     - The range to spare is checked under mismatch at the crossings with the lowest and highest codes.
     - crossing_trim_range_mismatch row (30 samples at ff_hot_lowv and ff_cold)
   * - F9
     - The synthesized search used sky130_fd_sc_hd__lpflow_isobufsrc_1, which the stock flow keeps out.
     - minor
     - The idle bench simulates a netlist synthesized with the flow's own cell exclusions.
     - flow bench; the build reads the flow's exclusions and refuses a netlist that holds an excluded cell, and the idle bench simulates that netlist
   * - F10
     - The comparator latch carries 50 fF per side so that implicit steps stay inside its regeneration.
     - minor
     - Kept. Decisions take at most 1.5 ns of the 50 ns available at every corner and crossing.
     - comparator_decision row at every corner and crossing

Review of the drawn core, the model and the logic
-------------------------------------------------

The drawn core, the model and the logic were read again after every row of the specification was met. G1 and G2 are taken up with the tracking mode's model and the flow's own LVS, in the work that follows this one, and stand open on the pending list until then.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The model bench's 30 comparator copies give an offset sigma of 1.8 to 1.9 mV at tt, the comparator bench's 30 mismatch samples 2.71 mV, and the yield rests on the lower figure.
     - serious
     - Open, for the next piece of work: one controlled comparison (the same seeds through both decks, or one device group's mismatch at a time), and the deck that is wrong mended.
     - none yet; the pending list's model_comparator_spread
   * - G2
     - The flow's own final report counted 520 routing violations that no other check sees, and the routed search is proven clean only by the router's count.
     - serious
     - Open, for the next piece of work: the flow bench extracts its routed GDS and compares it by Netgen with a netlist written with power pins.
     - none yet; the pending list's flow_lvs
   * - G3
     - trim_dac.spice was 117 typed-out unit devices with no generator.
     - minor
     - cells/trim_dac.py types it out, probe cells included.
     - tests/test_generated.py, which fails when either generator's output differs from its netlist
   * - G4
     - The extracted DAC drains coupled onto iref (59.3 fF), most of the ripple figure's 0.146% at ss_cold.
     - minor
     - iref has no track in the DAC array; the master diodes tie to their own gate lines, which meet at the array's edge, and grounded metal covers each unit's channel and each gate line. 13.7 fF remain, and the ripple reads 0.111% at ss_cold.
     - ripple row (calibrated bench) at every corner on the extracted core
   * - G5
     - With the code held, a 50 mV supply step after ready moves the calibrated error by 17 to 21 mV.
     - minor
     - The tracking mode.
     - track_error and track_code at every corner, both ramp directions

Review of the tracking mode
---------------------------

The plan of the tracking mode was worked through before it was built, with a Python model of the decision rule and short transistor runs. The cases below changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Probes of half an LSB make a band exactly one step wide. At tt, code 26, the two probes covered 0.958 LSB, so with the crossing at 26.50 the code stepped to 27 and back every few decisions, with every output moving by 1.87%. Under mismatch the 31/32 carry's step has a sigma of 0.24 LSB, which opens gaps of up to half an LSB.
     - serious
     - Each probe is one unit of the DAC's array (1/2 + m LSB with m = 0.5), so the band is two LSB wide and closes only for a step error beyond one LSB, four sigma at the worst carry.
     - track_overlap (30 mismatch samples at tt), track_quiet at every corner, the logic bench's steady cases at codes 12, 26 and 42
   * - T2
     - 10 mV of 1 MHz supply ripple puts about 4 mV at the comparator, and a rule of two agreeing decisions walks the code near a threshold.
     - serious
     - An up/down count of each test's decisions that steps at a net four and then clears, and decision intervals of 5 to 12 clocks drawn from an LFSR.
     - track_quiet with and without ripple at every corner; the logic bench's ripple cases at seven frequencies, 2.5 MHz among them
   * - T3
     - A tracking deck with 60 us of ramps took about 23 minutes on one core, and an idle deck extended by 64 clocks about 22, beyond the CI plan.
     - serious
     - The decks start with the supply up and use diode loads, the ramp is 70 mV at 2 mV/us, and the idle bench reads the tracking current inside its own 4.2 us. Each deck was timed at tt and ss_cold before it joined CI.
     - the CI run's own time (README)
   * - T4
     - A + probe cannot be an NMOS sink at the replica's input.
     - minor
     - The + cell sinks at vrep through the replica's load only, the - cell at irep, each steered to vdd when off.
     - track_error and track_code at every corner
   * - T5
     - Read with the probe on, track_error includes the probe's own offset (about 6.7 mV at ff_hot).
     - minor
     - The error is read in the 25 ns before each probe turns on, at least two clocks after the last one turned off.
     - track_error
   * - T6
     - The probe's switch edges put sub-ns spikes of 0.03 to 0.05% on the distributed currents, while the sustained change is 0.001%.
     - minor
     - track_quiet reads the currents after a first-order low-pass at the slice tail's bandwidth (87 MHz at tt, from an .ac run of the gain slice).
     - track_quiet_pct
   * - T7
     - track falling cannot end a decision within one clock once it is synchronized, and a restart left the probe and counts as they were.
     - minor
     - Two flops, and the probe off and the code held within three clocks; rst_n and restart clear the probe and both counts.
     - the logic bench's cases of track falling in each clock of a test and of restart and rst_n in each clock of a decision; the reset test
   * - T8
     - One step is 1/(27 + code) of the current, 1.3 to 2.7% over the codes 10 to 52 seen under mismatch, not 1.5 to 2.5%.
     - minor
     - The step rows are read in LSB of the step at that code.
     - track_step

Review of the tracking mode as built
------------------------------------

The landed tracking mode was run on a clean clone and in whole-circuit runs on the extracted core, in odd modes, at the crossings and under mismatch. Every run held its code on a steady supply, retracked in one step after a supply change, and kept the probe off and the code held while track was low. The cases below are what those runs found.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - On the extracted core a bit that turns on moves its drain node by 90 to 185 mV at ss_cold, and the node's wiring charge (53 fF for bit 5) is drawn from the unit sinks instead of isum, so track_step read 0.87 LSB beyond the final value and 1.18 LSB the wrong way.
     - serious
     - Each bit parks in a PMOS diode of its own at the bank master's density, so a parked drain node sits at isum's voltage and moves by 6 to 7 mV when its bit turns on. The review's switches beside each unit were not drawn: the swing is set by the master's source-gate voltage against the switch's threshold, not by the switch or its node, and the node capacitance summed over a bit's units stays about the same (design notes, tracking mode).
     - track_step at every corner on the extracted core; the five crossings in one run outside CI
   * - H2
     - CI took 41 minutes against an aim of 30, set by the idle bench's gate-level deck on ngspice's default solver.
     - serious
     - The idle and top_gates decks use KLU, which gave the same idle figures in 14 minutes at tt; neither runs .noise. The whole circuit runs on six cores beside the crossings and the drawn blocks on three. track_overlap on the blocks it reads took 102 s a sample against 104 s at first, because every operating point with cgm_ref in the deck needs gmin stepping. With an ideal reference at its typical current, KLU and an altered code source in place of a reset, it takes about 11 s a sample, and its overlaps without mismatch at tt match the whole circuit's within 0.001 LSB. It runs so since the blocks were drawn. The CI times are in the README.
     - the CI run's own time (README)
   * - H3
     - The band of one LSB either side leaves the tracked code one code from a fresh search, and the held error up to about one LSB plus offsets.
     - minor
     - None. It is the price of no limit cycle (T1); a narrower band would need a smaller carry error first.
     - track_code and track_error at every corner

Review of the drawn-blocks plan
-------------------------------

The plan to draw the reference, replica, divider and comparator was read against the specification, the cells and benches as built, and the sign-off command's rules for drawn blocks, before any of them was drawn. No simulation was run for it. The cases below changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The calibrated, step_settle and track_step benches read the replica's xm, xm1 and xc1 by their device names, which the extraction renumbers, so every run of those decks on the drawn replica would stop on a missing vector.
     - serious
     - Each of those figures is read from a shadow device of the same size whose terminals copy the replica's nets (vrep, vgate, tail, irep, nout, vbn), as the bank's margins are read. The replica's layout labels every inner net, so the copies find them under the schematic's names. The shadows were in place before the replica's layout key was added, and each of the three decks was then run once at tt on the extracted replica.
     - calibrated, bank_match, step_settle and track_step on the five extracted blocks at every corner; tests/test_bank_shadows.py checks each shadow's size against its device
   * - D2
     - With layout keys the whole circuit simulates the extraction of the unpatched GDS, so the divider and start-up faults, which patched only the schematics, would pass their rows and the faults check would fail.
     - serious
     - Both faults patch the schematic and the layout script together and rebuild the GDS, so LVS still matches and only the row catches them. The core's layout fault was regenerated against the script rewritten on the shared primitives, whose GDS has the old one's geometry on every layer (an XOR of the two was empty).
     - the faults check of signoff/skycalbias.toml and signoff/bias_core.toml
   * - D3
     - A comparator pair drawn ABBA on one diffusion with end dummies gives one drain both outer diffusions and the other the shared one, 3 to 6 fF of imbalance on a 20 to 30 fF node and of order 10 mV of offset. A dummy sharing a signal diffusion is also a three-net device that LVS refuses.
     - serious
     - The comparator is drawn as two halves mirrored about the tail's axis, each two-finger device with its drain between its two sources, the dummies on diffusion of their own with every terminal on vss, and equal routes for each pair of nets. The extracted first_n and first_p carry 8.05 fF each, and outn and outp 14.27 fF each.
     - strongarm_offset on the extracted comparator at every corner; the comparator rows of the whole circuit
   * - D4
     - LVS compares a merged resistor's length only to 1%, up to about 4 mV of tap error, so LVS cannot show that the divider is drawn to its ratio.
     - minor
     - divider_tap holds the tap within 0.5 mV on the extraction, about 0.25% of a unit's length. The planted layout case shortens one T segment by 1% (0.5% of the merged unit), which LVS passes.
     - divider_tap at every corner; the divider_segment_short fault
   * - D5
     - Every whole-circuit deck gains four extractions, and the last runs were already at the 45-minute budget.
     - minor
     - A clean-clone run with all five blocks drawn is timed before the plan holds, and its time is recorded with its commit. The blocks' corners file sits beside benches/benches.toml, outside signoff/.
     - the CI run's own time (README)
