skycalbias datasheet
====================

skycalbias is a self-calibrating bias generator on SKY130 for the resistor-loaded wideband gain stages of an optical-link receiver. It delivers eight cascoded PMOS currents of 100 uA at typical, each mirrored 1:4 into a gain stage's 400 uA tail. After calibration the output common mode of a quarter-scale replica of one gain stage lies within 30 mV of two thirds of the supply, which keeps every cascoded tail in saturation at every corner.

A constant-gm reference (cgm_ref) and a 6-bit trim DAC set one current, which the cascoded mirror bank copies to the eight outputs and to the replica. A StrongARM comparator tells the search logic (cal_search) whether the replica output lies above or below the tap of a two-thirds divider, and the search trims the code until it does. With track high, the search then keeps the code at the crossing as supply and temperature drift, one code at a time. Every analog block is drawn: the trim DAC and the mirror bank as one common-centroid core (bias_core), and the reference, replica, divider and comparator each as a block of its own. The areas below are signoff's figures of run ci-1150d48, and each plot is rendered from build/layout/NAME.gds by layout/render.py.

.. list-table::
   :header-rows: 1
   :widths: 16 44 20 20

   * - Block
     - Drawn as
     - Size
     - Area
   * - bias_core
     - DAC units and bank units, each common-centroid in a ring of dummies
     - 107.9 x 185.4 um
     - 20,018 um2
   * - strongarm
     - two halves mirrored about the tail's axis, dummies on their own diffusion
     - 70.8 x 39.5 um
     - 2,806 um2
   * - divider
     - each string unit in two segments, one row with every unit's centroid at its centre
     - 61.5 x 99.6 um
     - 6,135 um2
   * - replica
     - tail mirror interdigitated with a common centroid, input device in its own p-well in a deep n-well
     - 50.2 x 51.6 um
     - 2,597 um2
   * - cgm_ref
     - unit and K devices as a 3 x 3 common-centroid square in a dummy ring, PMOS units and RL units in rows between dummies
     - 57.1 x 59.4 um
     - 3,397 um2

.. figure:: ../layout/bias_core.png
   :width: 600

   The drawn core, bias_core.

.. figure:: ../layout/strongarm.png
   :width: 500

   The comparator, strongarm. The input capacitors are at the sides and the set-reset latch and buffer below the tail.

.. figure:: ../layout/divider.png
   :width: 400

   The divider. The matched string is the row of eight segments, with the filter unit and its capacitor beside it.

.. figure:: ../layout/replica.png
   :width: 400

   The replica, with the deep n-well of its input device at the top right.

.. figure:: ../layout/cgm_ref.png
   :width: 400

   The reference, cgm_ref.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - ground
     -
   * - clk
     - input
     - search clock, 20 MHz
   * - rst_n
     - input
     - active-low reset of the search, asserted asynchronously and released through a two-flop synchronizer
   * - restart
     - input
     - a rising edge reruns the search from its reset state
   * - track
     - input
     - high, the code follows the crossing in steps of one code while ready is high (see Tracking mode), through a two-flop synchronizer
   * - iout0 to iout7
     - output
     - 100 uA each at tt, sourced from vdd into the diode input of a gain stage's 1:4 tail mirror. The calibration sets the current, so it follows the supply over the load resistors' corner.
   * - code[5:0]
     - output
     - trim code, frozen while ready is high and track is low
   * - ready
     - output
     - high once the search has ended and the outputs have settled, and kept high while tracking

The comparator strobe, its decision (cmp), the half-LSB cell enable (half) and the two probe enables (probe_up, probe_down) pass between the search and the analog blocks and are not brought out.

Operation
---------

After rst_n is released, two synchronizer clocks and 20 settling clocks lead into the coarse phase, which tests codes 8, 16 and on to 56 until the replica output falls below the tap. The fine phase retests the lower edge of that bracket and then walks one code at a time, down or up, until the decision flips. Each test holds its code for two clocks and strobes the comparator on the third. The half-LSB cell is on during the tests and off once the code is held, which centres the quantization error. Ready rises two clocks after the half cell turns off, so the outputs have settled when it is asserted.

Tracking mode
-------------

With track high, the search keeps the code at the crossing as supply and temperature drift after calibration. It acts only while ready is high, and ready stays high. Every 5 to 12 clocks the logic makes a background decision with the search's own timing. A probe turns on, the comparator is strobed on the third clock and the probe turns off, while the half cell stays off. The interval is drawn from an 8-bit LFSR that steps once a decision, 8.5 clocks on average, so that a supply ripple cannot lock to the decisions.

The two tests alternate. The + test turns on probe_up, which sinks one DAC unit at the replica's output through its load only, and so asks whether the next code up would still read above the tap. The - test turns on probe_down, which takes one unit from the replica's feed, and asks whether the next code down would already read below. Both probe units sit in the DAC's common-centroid array and are steered to vdd when off, and no distributed current passes through them.

Each test keeps a count, which rises when the test reads past its neighbouring code and falls, but not below zero, when it does not. When one count reaches TRACK_THRESHOLD, the code steps by one toward that neighbour and both counts clear. The code is clamped at 0 and 63. The code therefore holds while the crossing lies within one code of it, which leaves room for the step error of a binary carry under mismatch, and 10 mV of 1 MHz supply ripple does not move it. The distributed currents move only at a step, by one LSB.

When track falls, the probe is off and the code held within three clocks. rst_n and restart clear the probes and the counts, and tracking resumes only after the next ready. With track tied low the IP behaves exactly as described under Operation, and the code does not change between ready and the next rst_n or restart.

.. list-table::
   :header-rows: 1
   :widths: 25 10 65

   * - Parameter of cal_search
     - Value
     - Meaning
   * - TRACK_GAP
     - 2
     - fewest clocks with the probe off between two decisions
   * - TRACK_THRESHOLD
     - 4
     - net count of one test that steps the code

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - Parameter
     - Value
     - Note
   * - clk frequency
     - 20 MHz
     - 50 ns period
   * - rst_n or restart after the supply is settled
     - required
     - the code is right only for the supply at which the search ran
   * - restart high
     - at least 1 clock
     - and low for at least 1 clock before the next restart
   * - rst_n release to ready, longest search
     - 73 clocks (3.65 us)
     - crossing at code 56
   * - restart rise to ready, longest search
     - 74 clocks (3.70 us)
     - the edge detector adds one clock
   * - rst_n release or restart to ready, measured
     - at most 2.46 us
     - ready_time row
   * - code after ready, track low
     - frozen
     - until rst_n or the next restart
   * - background decision interval, track high
     - 5 to 12 clocks
     - 8.5 clocks on average
   * - decisions for one tracking step
     - at least 7
     - 8 between two steps the same way, about 68 clocks (3.4 us) on average
   * - track fall to probe off and code held
     - at most 3 clocks
     -

A search released partway up a slow supply ramp freezes a code for the supply at that moment and keeps it when the supply has risen. rst_n or restart must therefore follow a settled supply. With track low the code is also held when temperature moves, so a large temperature change after calibration calls for a restart or tracking (see Temperature drift).

Operating range
---------------

The IP runs from 1.62 to 1.98 V on the 1.8 V devices, over -40 to 105 C. The rows are judged at the corners below, and the project's own rows again at the crossings of those ranges.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 15 35

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 105 C
     - low
   * - ss_hot (crossing)
     - ss
     - 1.62 V
     - 105 C
     - high
   * - ff_cold (crossing)
     - ff
     - 1.98 V
     - -40 C
     - low
   * - ss_cold_rlow (crossing)
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_lowv (crossing)
     - ff
     - 1.62 V
     - 105 C
     - low
   * - ff_hot_rhigh (crossing)
     - ff
     - 1.98 V
     - 105 C
     - high

Results
-------

Each row below is a row of the sign-off configurations. A figure is the worst over the corners tt, ss_cold and ff_hot unless the corner column names fewer, and a row with samples is the worst of 30 fixed-seed mismatch samples (or their sigma, where stated). The source says whether a figure comes from the model, a schematic or the extracted layout, or for the search logic from its RTL or its routed layout. Rows of the whole circuit simulate the extractions (capacitance only) of the five drawn blocks, with the gain slices and the kit's logic buffers from their netlists. Rows marked stretch are printed and gate nothing.

.. list-table:: Runs
   :header-rows: 1
   :widths: 12 88

   * - Run
     - What was run
   * - ci-1150d48
     - .ci/run on a clean clone of commit 1150d48 on 2026-12-26, with all five analog blocks drawn, which ended with SIGNOFF PASS on all seven configurations (28 minutes 54 seconds on 8 cores)
   * - blocks-crossings
     - ``signoff run`` of a configuration holding the four blocks' own rows at tt and the five crossings, on 2026-12-26 with the layouts of commit 1150d48, outside CI
   * - ci-f5b95ea
     - .ci/run on a clean clone of commit f5b95ea on 2026-12-26, which ended with SIGNOFF PASS on all three configurations (37 minutes 10 seconds on 8 cores)
   * - ci
     - .ci/run on a clean clone of commit 243873f on 2026-12-25, which ran ``signoff run`` on signoff/skycalbias.toml, signoff/bias_core.toml and signoff/crossings.toml (22 minutes on 8 cores), before the tracking mode was added
   * - drift
     - ``signoff sim doc/plots.toml drift`` at tt, ss_cold and ff_hot, one corner at a time, on 2026-12-25 with the circuits, layout and RTL of commit abb87fb
   * - ramp-tt
     - ``signoff sim signoff/skycalbias.toml track_ramp --corner tt`` on 2026-12-26, in the same working tree (both slopes)

Locked rows of the whole circuit, with the project's LVS row of the routed search beside the flow rows:

.. list-table::
   :header-rows: 1
   :widths: 20 14 18 14 20 14

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
     - Run
   * - function_tt
     - at most 30 mV
     - 1.15 mV (code 26)
     - tt
     - extracted layout
     - ci-1150d48
   * - cm_error
     - at most 30 mV
     - 5.41 mV
     - ff_hot
     - extracted layout
     - ci-1150d48
   * - cm_error_stretch (stretch)
     - at most 10 mV
     - 1.15 mV
     - tt
     - extracted layout
     - ci-1150d48
   * - trim_range
     - 2 to 61
     - 20 to 32
     - ff_hot (20), ss_cold (32)
     - extracted layout
     - ci-1150d48
   * - ready_time
     - at most 4 us
     - 2.46 us
     - ff_hot
     - extracted layout
     - ci-1150d48
   * - startup (ramps of 1 and 100 us)
     - at most 2%
     - 0.035%
     - ss_cold, 1 us
     - extracted layout
     - ci-1150d48
   * - slice_gain_typ
     - at least 10 dB
     - 15.6 dB
     - tt
     - extracted layout
     - ci-1150d48
   * - slice_gain
     - at least 6.5 dB
     - 14.4 dB
     - ff_hot
     - extracted layout
     - ci-1150d48
   * - slice_gain_drop_db (goal)
     - at most 3.5 dB
     - 1.2 dB (15.6 less 14.4)
     - tt against ff_hot
     - extracted layout
     - ci-1150d48
   * - slice_bw
     - at least 600 MHz
     - 956 MHz
     - ss_cold
     - extracted layout
     - ci-1150d48
   * - slice_bw_stretch (stretch)
     - at least 900 MHz
     - 956 MHz
     - ss_cold
     - extracted layout
     - ci-1150d48
   * - ripple (10 mV at 1 MHz)
     - at most 0.2%
     - 0.126%
     - ss_cold
     - extracted layout
     - ci-1150d48
   * - supply_current
     - at most 400 uA
     - 289 uA
     - tt
     - extracted layout, search synthesized on the kit's transistors
     - ci-1150d48
   * - current_match (30 samples)
     - at most 2%
     - 1.03% (sample 12)
     - tt
     - extracted layout
     - ci-1150d48
   * - cal_yield (1000 calibrations)
     - at least 99% within 45 mV
     - 100% (worst error 11.8 mV, tt)
     - every corner
     - model
     - ci-1150d48
   * - model_agreement
     - at most 1 LSB
     - 0 LSB (codes 26, 32 and 20)
     - every corner
     - model against extracted layout
     - ci-1150d48
   * - logic_bench (failed checks)
     - 0
     - 0 (one listed miss)
     - none
     - RTL around the model
     - ci-1150d48
   * - logic_checks
     - at least 100
     - 896
     - none
     - RTL around the model
     - ci-1150d48
   * - logic_reset (unknown outputs)
     - 0
     - 0
     - none
     - RTL in Icarus
     - ci-1150d48
   * - flow_setup_slack (5% derate)
     - at least 0 ns
     - 30.4 ns
     - slow
     - routed layout
     - ci-1150d48
   * - flow_hold_slack (5% derate)
     - at least 0 ns
     - 0.0952 ns
     - fast
     - routed layout
     - ci-1150d48
   * - flow_violations
     - 0
     - 0
     - none
     - routed layout
     - ci-1150d48
   * - flow_lvs (project row, unmatched nets and devices)
     - 0
     - 0 (Netgen: circuits match uniquely, 382 devices and 411 nets on each side)
     - none
     - routed layout, extracted by Magic
     - ci-1150d48

Rows of each drawn block alone, on its extraction (the core's row is locked, the other four are the project's own):

.. list-table::
   :header-rows: 1
   :widths: 20 14 18 14 20 14

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
     - Run
   * - core_match (30 samples)
     - at most 2%
     - 0.69% (sample 24)
     - tt
     - extracted layout
     - ci-1150d48
   * - strongarm_offset
     - within 1.5 mV
     - -0.34 mV (at most 0.64 mV at the crossings)
     - ff_hot (ss_cold_rlow)
     - extracted layout
     - ci-1150d48, blocks-crossings
   * - divider_tap
     - within 0.5 mV
     - 7e-11 mV (under 1e-10 mV at the crossings)
     - tt
     - extracted layout
     - ci-1150d48, blocks-crossings
   * - replica_error
     - within 3 mV
     - -1.00 mV (-1.17 mV at the crossings)
     - ff_hot (ff_hot_rhigh)
     - extracted layout
     - ci-1150d48, blocks-crossings
   * - ref_startup (ramps of 1 and 100 us)
     - at most 1%
     - 0.0082% (0.21% at the crossings)
     - tt, 1 us (ss_cold_rlow, 1 us)
     - extracted layout
     - ci-1150d48, blocks-crossings

The project's own rows:

.. list-table::
   :header-rows: 1
   :widths: 20 14 18 14 20 14

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
     - Run
   * - tail_margin
     - at least 50 mV
     - 108 mV
     - ss_cold
     - extracted layout
     - ci-1150d48
   * - bank_margin
     - at least 50 mV
     - 73 mV
     - ss_cold
     - extracted layout
     - ci-1150d48
   * - step_settle_one
     - at most 0.1 LSB
     - 0.033 LSB
     - ss_cold
     - extracted layout
     - ci-1150d48
   * - step_settle_eight
     - at most 1 LSB
     - 0.215 LSB
     - tt
     - extracted layout
     - ci-1150d48
   * - slice_cm (30 samples)
     - at most 30 mV
     - 12.6 mV (sample 10)
     - tt
     - extracted layout
     - ci-1150d48
   * - comparator_offset
     - within 5 mV
     - -0.44 mV
     - ff_hot
     - extracted layout
     - ci-1150d48
   * - comparator_sigma (30 samples)
     - sigma at most 5 mV
     - 2.64 mV (2.60 mV at tt)
     - ff_hot (of tt and ff_hot)
     - extracted layout
     - ci-1150d48
   * - comparator_hysteresis
     - within 1 mV
     - 0.20 mV
     - ss_cold
     - extracted layout
     - ci-1150d48
   * - comparator_decision
     - at most 10 ns
     - 1.72 ns
     - ss_cold
     - extracted layout
     - ci-1150d48

The project's rows at the crossings (signoff/crossings.toml), worst over the five crossings unless one is named:

.. list-table::
   :header-rows: 1
   :widths: 20 14 18 14 20 14

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
     - Run
   * - crossing_comparator_offset
     - within 5 mV
     - -0.44 mV
     - ff_cold
     - extracted layout
     - ci-1150d48
   * - crossing_comparator_decision
     - at most 10 ns
     - 1.80 ns
     - ss_hot
     - extracted layout
     - ci-1150d48
   * - crossing_comparator_hysteresis
     - within 1 mV
     - 0.29 mV
     - ss_hot and ff_hot_rhigh
     - extracted layout
     - ci-1150d48
   * - crossing_tail_margin
     - at least 50 mV
     - 78.9 mV
     - ss_hot
     - extracted layout
     - ci-1150d48
   * - crossing_tail_margin_mismatch (30 samples)
     - at least 50 mV
     - 82.6 mV (sample 22)
     - ss_cold_rlow
     - extracted layout
     - ci-1150d48
   * - crossing_bank_margin
     - at least 50 mV
     - 68.9 mV
     - ss_cold_rlow
     - extracted layout
     - ci-1150d48
   * - crossing_trim_range
     - 2 to 61
     - 12 to 42
     - ss_hot and ff_hot_lowv (12), ff_cold (42)
     - extracted layout
     - ci-1150d48
   * - crossing_trim_range_mismatch (30 samples)
     - 2 to 61
     - 9 to 52
     - ff_hot_lowv (9), ff_cold (52)
     - extracted layout
     - ci-1150d48
   * - crossing_startup (ramps of 1 and 100 us)
     - at most 2%
     - 0.011%
     - ss_hot, 1 us
     - extracted layout
     - ci-1150d48
   * - crossing_track_error
     - at most 20 mV
     - 9.03 mV (2.38 mV at ff_hot_lowv)
     - ff_cold (down), of ff_cold and ff_hot_lowv (up)
     - extracted layout
     - ci-1150d48
   * - crossing_track_code
     - at most 1 LSB
     - 1 LSB (0 at ff_hot_lowv)
     - ff_cold, of ff_cold and ff_hot_lowv
     - extracted layout
     - ci-1150d48

The project's tracking rows simulate the whole circuit with the search in RTL through d_cosim, except track_idle, which runs the search synthesized on the kit's transistors. The ramps of track_error and track_code run up and down at 2 mV/us at every corner.

.. list-table::
   :header-rows: 1
   :widths: 14 34 10 14 10 10 8

   * - Row
     - Measures
     - Limit
     - Figure
     - Corner
     - Source
     - Run
   * - track_quiet_moves
     - code moves with track high on a steady supply, at least 8 decisions after ready, with and without 10 mV of 1 MHz ripple
     - 0
     - 0 (18 decisions)
     - every corner
     - extracted layout
     - ci-1150d48
   * - track_quiet_pct
     - largest change of any distributed current from its value at the same ripple phase before track rose, after a first-order low-pass at the slice tail's bandwidth
     - at most 0.05%
     - 0.039%
     - ff_hot, with ripple
     - extracted layout
     - ci-1150d48
   * - track_error
     - largest replica error from 2/3 vdd with the probe off, from the first background step on, while the supply ramps by 70 mV
     - at most 20 mV
     - 12.72 mV
     - ff_hot, down
     - extracted layout
     - ci-1150d48
   * - track_code
     - tracked code at the end of the ramp less the code of a foreground search at the final supply (a restart in the same deck)
     - at most 1 LSB
     - 1 LSB
     - every corner and direction
     - extracted layout
     - ci-1150d48
   * - track_step
     - largest excursion of a distributed current or the replica beyond its final value during one-code steps at the carries 15/16, 31/32 and 47/48, up and down, after the same low-pass, in LSB of that step
     - at most 0.5 LSB
     - 0.0007 LSB
     - ss_cold
     - extracted layout
     - ci-1150d48
   * - track_idle
     - supply current with track high, averaged over two whole decision periods, distributed currents excluded
     - at most 400 uA
     - 294 uA
     - tt
     - extracted layout, search synthesized on the kit's transistors
     - ci-1150d48
   * - track_overlap (30 samples)
     - smallest overlap of the + test at a code and the - test at the next, less that code step, at and beside the three carries, from operating points of the replica output
     - at least 0.2 LSB
     - 0.82 LSB (sample 29)
     - tt
     - extracted layout
     - ci-1150d48

The model's tracking rows come from the real-number model (see Calibration yield), characterised at -40, -5, 27 and 105 C and interpolated between those temperatures, so that temperature can move inside one run. Each part also takes the DAC errors of one of 30 copies of the extracted bias_core, run under the seeds of signoff's mismatch samples 1 to 30. The track_model bench gives track_yield and track_cycle, and the agreement bench gives track_agreement.

.. list-table::
   :header-rows: 1
   :widths: 14 34 10 14 10 10 8

   * - Row
     - Measures
     - Limit
     - Figure
     - Corner
     - Source
     - Run
   * - track_yield (1000 parts)
     - parts with mismatch copies, 10 mV of 1 MHz ripple and noise, each calibrated with track high at a random temperature in -40 to 105 C and swept to 105 C, -40 C and back at 0.2 K/us, whose replica error stays within 30 mV at every clock after the first ready with the probes off
     - at least 99%
     - 100% (worst part 29.84 mV, ff_hot)
     - every corner
     - model
     - ci-1150d48
   * - held_yield_pct (printed)
     - the same parts with track low
     - none
     - 0% (worst part 330 mV, ff_hot)
     - every corner
     - model
     - ci-1150d48
   * - track_cycle (1000 parts)
     - parts on their DAC copies, with ripple and noise, each held at a random temperature with track high, whose code moves more than once in 2000 background decisions after ready
     - at most 1%
     - 0% (no part moved more than once)
     - every corner
     - model
     - ci-1150d48
   * - track_agreement
     - tracked code of the model less that of the whole circuit, 16 us after a 70 mV supply step with track high, from the same supply
     - at most 1 LSB
     - 1 LSB at tt (26 to 24 in the model, 26 to 25 on transistors), 0 at ss_cold (32 to 34) and ff_hot (20 to 19)
     - every corner
     - model against extracted layout
     - ci-1150d48

Calibration yield
-----------------

The yield of the calibration comes from a real-number model of the reference, the trim DAC, the replica, the divider and the comparator, run in Verilator against the search's RTL at 20 MHz. At each corner the model bench characterises the blocks on the kit's models (every block from its extracted layout). It runs 30 copies of the comparator and 30 of the divider with the kit's mismatch switched on, each copy as an ngspice run of its own under the seed of signoff's mismatch sample of the same number (1 to 30), so the comparator copies are the comparator bench's samples. It estimates the comparator's input-referred noise from .noise and then runs 1000 calibrations with seeded draws of those offsets and that noise. The noise figure is an estimate, because ngspice has no periodic noise analysis and its integration band is assumed (model/README.md).

The table gives run ci-1150d48. The calibrations take no DAC errors, which enter the tracking rows through the track_model bench's 30 bias_core copies.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 12 16 16

   * - Corner
     - Comparator offset sigma
     - Divider offset sigma
     - Noise (estimate)
     - Codes
     - Worst error
     - Within 45 mV
   * - tt
     - 2.609 mV
     - 0.585 mV
     - 0.229 mV
     - 25 to 27
     - 11.80 mV
     - 100%
   * - ss_cold
     - 2.472 mV
     - 0.529 mV
     - 0.202 mV
     - 31 to 33
     - 11.39 mV
     - 100%
   * - ff_hot
     - 2.637 mV
     - 0.644 mV
     - 0.263 mV
     - 19 to 20
     - 9.39 mV
     - 100%

The model's comparator sigma matches the comparator bench's under the same seeds, 2.609 mV against 2.601 mV at tt and 2.637 mV against 2.641 mV at ff_hot in run ci-1150d48. A sigma from 30 samples still carries about 0.3 mV of sampling error. With the budget's 5 mV comparator sigma, 3 mV divider sigma and 1 mV of noise, all 1000 calibrations at tt still lie within 45 mV, the worst at 23.1 mV (the model bench's calibrations run by hand at tt on 2026-12-25, on the model of that day, and not repeated since). With no offset and no noise, the model's code equals the code of the whole circuit on transistors at every corner (model_agreement).

Search logic
------------

The search's RTL (rtl/cal_search.sv) runs in a self-checking testbench around the model with the characterised typical parameters (benches/logic_tb.sv, 896 checks in run ci-1150d48). It covers crossings at codes 0, 1, 7, 8, 9, 55, 56, 57, 62 and 63, a comparator stuck high and stuck low, noisy decisions, a restart in each phase and after ready, a reset glitch, a reference rising at time constants of 0.2 to 2 us, and a 100 us supply ramp followed by a restart. Every search is checked for ready after the last decision and after two clocks of the half cell off, for a code frozen while ready is high, and for ready within the clock budget. The tracking cases hold the crossing at several points within the band at codes 12, 26 and 42, move it, ramp it, feed wrong decisions short of the threshold, add supply ripple of 1 to 5 MHz with the crossing inside and outside the band, and drive the code into the clamps at 0 and 63. They also raise track in each phase of the search, drop it or apply restart or rst_n in each clock of a decision, and toggle it every clock and every third clock. One case is a listed miss: with a reference rising at a 2 us time constant the code ends two above the crossing of the current at the last decision, because the current still moves about two codes between the last two decisions. The reference of this design settles within 0.8 us of the supply ramp (startup row). An Icarus reset test holds cmp and restart unknown until reset releases and finds no unknown output after it. The search routes through the kit's OpenROAD flow on sky130_fd_sc_hd at 20 MHz with the slow and fast corners and a 5% derate. The flow bench then writes the routed netlist with power pins, extracts the routed GDS with Magic and compares the two with Netgen (flow_lvs), because the flow's own LVS target does not run with the installed tools. The transistor netlist of the idle bench is synthesized with the same cell exclusions as the flow.

Temperature drift
-----------------

With track low the code is held after calibration. The replica error then falls by about 1.6 to 1.7 mV/K, because the trimmed current follows the reference, which is proportional to absolute temperature, while the target current vdd / (12 RL) is not. Temperature may therefore move by at most 16.9 K from the temperature of calibration before the error leaves the 30 mV window, and a larger change calls for a restart or for tracking. Mismatch and comparator offset add to the error at calibration and take from that room.

.. list-table::
   :header-rows: 1
   :widths: 16 8 14 12 25 25

   * - Corner
     - Code
     - Error after calibration
     - Drift
     - Window left when cooling
     - Window left when warming
   * - tt (27 C)
     - 26
     - -1.16 mV
     - -1.69 mV/K
     - 8.3 C (18.7 K)
     - 43.9 C (16.9 K)
   * - ss_cold (-40 C)
     - 32
     - 2.12 mV
     - -1.61 mV/K
     - not left down to -40 C
     - -20.5 C (19.5 K)
   * - ff_hot (105 C)
     - 20
     - -5.34 mV
     - -1.63 mV/K
     - 83.1 C (21.9 K)
     - not left up to 105 C

With track high the code follows the crossing, and in the model the window holds over the whole range of -40 to 105 C for every part. Of 1000 modelled parts at each of tt, ss_cold and ff_hot, each swept from its calibration temperature to 105 C, to -40 C and back as in track_yield, all stayed within 30 mV with tracking (track_yield_pct of 100%), and the worst reached 28.26, 28.78 and 29.84 mV (track_worst_mv). With track low none of the same parts did (held_yield_pct of 0%), and the worst reached 303, 288 and 330 mV (held_worst_mv). These figures come from the model of the five extracted blocks (run ci-1150d48), because ngspice cannot move temperature within one transient. The transistor benches of the tracking mode move the supply instead, which moves the crossing in the same way.

The drift bench (benches/drift.sp) calibrates the whole circuit at the corner's own temperature by the same search on DC operating points as the calibrated bench, holds the code with the half cell off, and sweeps temperature from -40 to 105 C in steps of 0.5 K with every other corner setting held. The error is the replica output from two thirds of the supply, with mismatch and comparator offset excluded. bias_core is simulated from its extracted layout and every other block from its schematic. The figures come from the drift runs of 2026-12-25 (``signoff sim doc/plots.toml drift --corner CORNER``, one corner at a time), which CI does not repeat, and the drift is the slope over 5 K on each side of the temperature of calibration.

Plots
-----

The plots are drawn by doc/plots.py from the runs named in each caption. The trace is the top bench's, the gain curves the calibrated bench's and the spread the bank_match bench's, as CI runs them. The tracking plots come from the model's temperature sweep and the track_ramp bench at tt. The temperature plot was redrawn from run ci-f5b95ea, before the reference, replica, divider and comparator were drawn. The trace, gain, spread and error plots show run ci, which predates the tracking mode and the layout changes that came with it, so the spread and the model's errors in their captions differ from the rows above. ``make plot-runs PLOT_RUNS=FOLDER`` repeats those runs (the temperature sweep now in the track_model bench) and the drift runs into one folder, and ``make plots PLOT_RUNS=FOLDER`` redraws the plots from it in a Python environment of its own with matplotlib, the error plot from the calibrations.csv named by MODEL_CALIBRATIONS.

.. figure:: trace.png
   :width: 600

   Calibration at power-up and after a restart at tt, whole circuit with the search in RTL through d_cosim and bias_core from its extracted layout. The dotted lines mark the release of rst_n (where the 1 us supply ramp crosses 1.62 V) and the restart at 5.2 us, and the shaded spans show ready. Both searches end at code 26, with ready 2.26 us after the release and 2.31 us after the restart. Run: ci (the top bench at tt).

.. figure:: gain.png
   :width: 600

   Gain of one calibrated slice against frequency, driven at its input common mode through 50 ohm and loaded by the next slice. The dashed line is the 10 dB floor at typical and the dotted line 600 MHz. The gain is 15.6, 16.6 and 14.4 dB and the bandwidth 1131, 956 and 1387 MHz at tt, ss_cold and ff_hot. bias_core is simulated from its extracted layout and every other block from its schematic. Run: ci (the calibrated bench at each corner).

.. figure:: spread.png
   :width: 600

   Each output's distance from the mean of the eight, over 30 mismatch samples at tt, each sample calibrated by the DC search of the calibrated bench and each output into a diode load. The dashed lines are the 2% limit of current_match. The largest distance is 0.96% (sample 4), and the slices' common mode lies within 23.9 mV of two thirds of the supply in every sample. bias_core is simulated from its extracted layout and every other block from its schematic. Run: ci (the bank_match bench, 30 samples at tt).

.. figure:: drift.png
   :width: 600

   Replica error against temperature with the code held, after calibration at the marked point of each corner. The dashed lines are the 30 mV window. bias_core is simulated from its extracted layout and every other block from its schematic. Run: the drift runs of 2026-12-25.

.. figure:: model_errors.png
   :width: 600

   Final replica error of the model's 1000 calibrations at tt, each with a seeded draw of comparator and divider offset and a fresh noise draw at every decision, with the window of cal_yield dashed. The error takes one value a code, -0.5 mV at code 26 (993 calibrations) and -11.8 mV at code 27 (7). In that run the comparator copies were 30 in one deck under seed 1 (sigma 1.84 mV), and the calibrations took no DAC errors. Source: the real-number model with parameters characterised from the extracted bias_core and the other blocks' schematics. Run: ci (calibrations.csv of the model bench at tt).

.. figure:: tracking_temperature.png
   :width: 600

   Replica error against temperature of one modelled part at tt (the first of track_yield's 1000), calibrated at 30.8 C with code 24 and then swept to 105 C, to -40 C and back at 0.2 K/us with 10 mV of 1 MHz ripple, once with track high and once with track low. The dashed lines are the 30 mV window. With track high the code runs from 35 at -40 C to 15 at 105 C and the plotted error stays within -10.0 to 25.7 mV, and the part's largest error at any clock with the probes off is 28.4 mV. With track low the code stays at 24 and the error lies outside the window below about 15.8 C and above about 54.9 C. The traces hold one point every 17 clocks with the probes off. Source: the real-number model with parameters characterised from the extracted bias_core and the other blocks' schematics. Run: ci-f5b95ea (track_trace.csv and held_trace.csv of the track_model bench at tt).

.. figure:: tracking_ramp.png
   :width: 600

   The supply, the code and the replica error through a falling supply ramp with track high at tt. The supply falls from 1.80 to 1.73 V at 2 mV/us between 4 and 39 us, and a restart at 41.0 us runs a foreground search at the final supply. The dotted lines mark the two readies and the restart, and the dashed lines the 20 mV of track_error. The red trace is the raw error, with the probes' and strobes' spikes, and the dots are the error with the probe off, averaged over the 25 ns before each of the 92 background decisions as track_error reads it (the row counts them from the first step on). The code steps once, from 26 to 25 at 24.2 us, after the error has reached -12.9 mV. From that step to the restart the error stays within 10.96 mV (the track_error figure of this run), and the foreground search ends at code 24. The whole circuit is simulated with bias_core from its extracted layout, every other block from its schematic and the search in RTL through d_cosim. Run: ramp-tt (slope -2).
