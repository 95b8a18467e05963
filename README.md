# skycalbias

skycalbias is a self-calibrating bias generator on SKY130 for the resistor-loaded wideband gain stages of an optical-link receiver. A constant-gm reference and a 6-bit trim DAC set one current, which a cascoded PMOS bank copies to eight outputs of 100 uA at typical and to a quarter-scale replica of a gain-stage half-circuit. A StrongARM comparator tells the search logic whether the replica output lies above or below two thirds of the supply, and the search trims the code until it does. Every gain stage biased by the outputs then holds its output common mode at two thirds of the supply, which keeps its cascoded tail in saturation at every corner. The IP runs from 1.62 to 1.98 V on the 1.8 V devices, over -40 to 105 C.

## Design

```
               iref                     isum (27 + code + half/2 units)
  cgm_ref  ----------->  trim_dac  <--------------  mirror_bank  -----> iout0..iout7 (2 x isum each)
  beta multiplier,       9-unit master,             cascoded PMOS,      to the gain slices
  K = 8, weak inversion  base of 27 units,          2-unit master,
                         binary cells, half cell    4-unit outputs,
                                                    2-unit replica feed
                              ^                           |
                              | code, half                | irep (= isum)
                              |                           v
  clk, rst_n, restart --> cal_search  <-- cmp --  strongarm  <-- vrep --  replica (1:1 tail)
                          (SystemVerilog)  strobe   1 pF MIM     <-- vtap --  divider --> vgate (RC) --> replica gate
```

The reference runs in weak inversion, so its current is n UT ln K / R with R built from the same res_high_po unit as the load RL. The target current vdd / (12 RL) and the untrimmed current then share 1/R, and their ratio moves only with supply and temperature, which the 6-bit DAC covers with codes 12 to 42 over every corner and crossing (10 to 52 under mismatch).

Every analog block of the IP is drawn by a short Magic script under layout/ from the kit's device generators, on the placement, via, wire and label procedures of layout/primitives.tcl, and the whole circuit's benches simulate the five extractions (capacitance only, no wiring resistance). The trim DAC and the mirror bank form one drawn cell, bias_core. Both unit arrays are common-centroid inside a ring of dummies. The bank's master carries 50 uA in two units and feeds eight outputs of four units and a replica feed of two, so every output and the replica draw from the same array, and each output's units see the same supply plate. A bit that is off parks its current in a PMOS diode of its own at the bank master's density, so its drain node sits at isum's voltage whether the bit is on or off, and a one-code step draws no charge from isum.

![bias_core layout](layout/bias_core.png)

| Block | Script | Drawn as | Area |
|---|---|---|---|
| bias_core | layout/bias_core.tcl | DAC units and bank units each common-centroid in a ring of dummies, with the steering switches, dump diodes and cascode bias in rows between them | 107.9 x 185.4 um |
| strongarm | layout/strongarm.tcl | two halves mirrored about the tail's axis, each two-finger device with its drain between its sources, dummies on their own diffusion on vss, grounded shields beside the latch crossings, the set-reset latch and buffer below the tail | 70.8 x 39.5 um |
| divider | layout/divider.tcl | each string unit in two segments in one row (dummy M B T T B M dummy), so every unit's centroid is the row's centre, the filter unit and its MIM capacitor beside the row | 61.5 x 99.6 um |
| replica | layout/replica.tcl | tail mirror interdigitated in two rows with a common centroid, cascodes in one row, the six RL units in a row between dummies, the input device in a p-well inside a deep n-well | 50.2 x 51.6 um |
| cgm_ref | layout/cgm_ref.tcl | unit and eight K devices as a 3 x 3 common-centroid square in a dummy ring, PMOS units interdigitated in a row between dummies, the eight RL units in a row between dummies, the start-up leg apart | 57.1 x 59.4 um |

![strongarm layout](layout/strongarm.png)
![divider layout](layout/divider.png)
![replica layout](layout/replica.png)
![cgm_ref layout](layout/cgm_ref.png)

After reset release a two-flop synchronizer and 20 settling clocks lead into the coarse phase, which tests codes 8, 16 and on to 56 until the replica output falls below the tap. The fine phase retests the lower edge of that bracket and then walks one code at a time, down or up, until the decision flips. Each test holds the code for two clocks and strobes the comparator on the third. A half-LSB cell is on during tests and off once the code is held, which centres the quantization error. Ready rises two clocks after the half cell turns off, which follows the last decision, and the code is frozen while ready is high. A rising restart reruns the search from the same starting state. rst_n or restart must follow a settled supply, because the code is right only for the supply at which the search ran.

With track high, the search keeps the code at the crossing as supply and temperature drift, in steps of one code. Track passes two synchronizer flops and acts only while ready is high, and ready stays high throughout. Every 5 to 12 clocks (8.5 on average, drawn from an 8-bit LFSR that steps once a decision) the logic makes a background decision in the search's own timing: a probe turns on, the comparator is strobed on the third clock, and the probe turns off. The tests alternate. The + test turns on probe_up, which sinks one DAC unit at the replica's output through its load only, so it asks whether the next code up would still read above. The - test turns on probe_down, which takes one unit from the replica's feed, so it asks whether the next code down would already read below. Both probe units sit in the DAC's own common-centroid array and are steered to vdd when off, so the probes move no distributed current. Each test keeps a count that rises when it reads past its neighbour and falls, never below zero, when it does not. When one count reaches four the code steps by one, clamped at 0 and 63, and both counts clear. The code therefore holds while the crossing lies within one code of it, which leaves room for the step error of a binary carry under mismatch, and 10 mV of 1 MHz supply ripple does not walk it. When track falls the probe is off and the code held within three clocks, and rst_n and restart clear the probes and counts, so tracking resumes only after the next ready. Tied low, track leaves the IP exactly as the specification states it.

| Parameter of cal_search | Value | Meaning |
|---|---|---|
| TRACK_GAP | 2 | fewest clocks with the probe off between decisions |
| TRACK_THRESHOLD | 4 | net count of one test that steps the code |

| Block | File | Ports |
|---|---|---|
| cgm_ref | cells/cgm_ref.spice, drawn by layout/cgm_ref.tcl | vdd vss iref |
| trim_dac | cells/trim_dac.spice (typed out by cells/trim_dac.py) | vdd vss iref isum b0..b5 half probe_up probe_down probe_load irep |
| mirror_bank | cells/mirror_bank.spice (typed out by cells/mirror_bank.py) | vdd vss isum iout0..iout7 irep |
| bias_core | cells/bias_core.spice, drawn by layout/bias_core.tcl | vdd vss iref b0..b5 half probe_up probe_down iout0..iout7 irep probe_load |
| replica | cells/replica.spice, drawn by layout/replica.tcl | vdd vss irep vgate vrep |
| divider | cells/divider.spice, drawn by layout/divider.tcl | vdd vss vtap vgate |
| strongarm | cells/strongarm.spice, drawn by layout/strongarm.tcl | vdd vss inp inn strobe cmp |
| gain_slice | cells/gain_slice.spice | vdd vss ibias inp inn outp outn |
| cal_search | rtl/cal_search.sv | clk rst_n restart track cmp strobe half probe_up probe_down code[5:0] ready |
| whole circuit | cells/skycalbias.spice | vdd vss code5..code0 half probe_up probe_down strobe cmp iout0..iout7 |

The whole circuit takes the logic's outputs through sky130_fd_sc_hd__buf_2 cells. In the top bench the search runs as RTL inside ngspice through d_cosim, and in the idle bench as its synthesized netlist on the kit's standard-cell transistors. That netlist is synthesized with the cell exclusions of the kit's OpenROAD flow, which routes the same search on sky130_fd_sc_hd. The flow bench then writes the routed netlist with power pins, extracts the routed GDS with Magic and compares the two with Netgen (flow/extract.tcl, flow/lvs.tcl and flow/flow_lvs.py), because the flow's own LVS target does not run with the installed tools.

The calibration yield and the tracking mode's behaviour over temperature come from a real-number model of the analog blocks (model/, described in model/README.md), run in Verilator against the unchanged RTL at 20 MHz, probes included. The model bench characterises the blocks at the corner, finds the offsets of 30 comparator and divider copies with the kit's mismatch switched on, each under the seed of signoff's mismatch sample of its number, estimates the comparator noise from .noise, and runs 1000 seeded calibrations. The track_model bench characterises the blocks at the corner's process and supply at -40, -5, 27 and 105 C, adds the step errors of 30 copies of the core, and runs 1000 parts swept over the temperature range with track high and again with track low under supply ripple, and 1000 parts held at a random temperature with track high. The agreement bench compares the model's code with the transistors' code from the top deck, and the model's tracked code with the transistors' after a 70 mV supply step. The same model, with the characterised typical parameters in tests/cases/logic_model.txt, drives the self-checking testbench of the search (benches/logic_tb.sv). doc/datasheet.rst states the IP with its pins, timing, every row and its temperature drift with the code held.

## Results

Every figure below comes from one run of .ci/run on a clean clone of commit 1150d48 on 2026-12-26, which took 28 minutes 54 seconds on 8 cores and ended with SIGNOFF PASS on all seven configurations (runs of commits d2d11f8 and e06fd12 took 34 minutes 14 seconds and 34 minutes 55 seconds with the same figures) (build/signoff/NAME/spec/table.md of a CI run holds each configuration's table). The whole-circuit rows simulate the extractions (capacitance only) of all five drawn blocks, with the gain slices, the diode loads and the ten logic buffers from their netlists, and each block's own row simulates its extraction alone. signoff's tables still say "met on the schematic" for the whole circuit, because the gain slice and the kit's buffers are not drawn. Figures are the worst over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V, 105 C, low) unless a corner is named.

| Row | Limit | Figure | Source |
|---|---|---|---|
| function_tt, whole circuit calibrates at tt | at most 30 mV | 1.15 mV (code 26) | five extracted blocks |
| cm_error, replica output from 2/3 supply | at most 30 mV | 5.41 mV (ff_hot) | five extracted blocks |
| cm_error_stretch, at tt | at most 10 mV | 1.15 mV | five extracted blocks |
| trim_range, final code | 2 to 61 | 20 to 32 | five extracted blocks |
| ready_time, from rst_n and restart | at most 4 us | 2.46 us (ff_hot) | five extracted blocks |
| startup, output current at code 0, 0.8 us after ramps of 1 and 100 us | at most 2% | 0.035% (ss_cold, 1 us) | five extracted blocks |
| slice_gain_typ | at least 10 dB | 15.6 dB | five extracted blocks |
| slice_gain, every corner | at least 6.5 dB | 14.4 dB (ff_hot) | five extracted blocks |
| slice_bw | at least 600 MHz | 956 MHz (ss_cold) | five extracted blocks |
| slice_bw_stretch | at least 900 MHz | 956 MHz (ss_cold) | five extracted blocks |
| ripple, 10 mV at 1 MHz | at most 0.2% | 0.126% (ss_cold) | five extracted blocks |
| supply_current after ready, tt | at most 400 uA | 289 uA | five extracted blocks, logic on transistors |
| current_match, 30 mismatch samples at tt | at most 2% | 1.03% (sample 12) | five extracted blocks |
| core_match, the core alone, 30 samples at tt | at most 2% | 0.69% | extracted core |
| tail_margin (project row) | at least 50 mV | 108 mV (ss_cold) | five extracted blocks |
| bank_margin (project row) | at least 50 mV | 73 mV (ss_cold) | five extracted blocks |
| step_settle_one, one-code step after two clocks (project row) | at most 0.1 LSB | 0.033 LSB (ss_cold) | five extracted blocks |
| step_settle_eight, eight-code step after two clocks (project row) | at most 1 LSB | 0.215 LSB (tt) | five extracted blocks |
| slice_cm, 30 samples at tt (project row) | at most 30 mV | 12.6 mV | five extracted blocks |
| comparator_offset (project row) | within 5 mV | -0.44 mV (ff_hot) | five extracted blocks |
| comparator_sigma, 30 samples at tt and ff_hot (project row) | at most 5 mV | 2.64 mV (ff_hot), 2.60 mV (tt) | five extracted blocks |
| comparator_hysteresis (project row) | within 1 mV | 0.20 mV (ss_cold) | five extracted blocks |
| comparator_decision (project row) | at most 10 ns | 1.72 ns (ss_cold) | five extracted blocks |
| cal_yield, 1000 modelled calibrations within 45 mV | at least 99% | 100% at every corner (worst error 11.8 mV, tt) | model of the five extracted blocks |
| model_agreement, model code against transistor code | at most 1 LSB | 0 (codes 26, 32, 20) | model, five extracted blocks |
| logic_bench, failed checks | 0 | 0 (and one listed miss, see signoff/pending) | RTL around the model |
| logic_checks | at least 100 | 896 | RTL around the model |
| logic_reset, unknown outputs after reset in Icarus | 0 | 0 | RTL |
| flow_setup_slack, slow and fast with 5% derate | at least 0 ns | 30.4 ns (slow) | routed search |
| flow_hold_slack, slow and fast with 5% derate | at least 0 ns | 0.095 ns (fast) | routed search |
| flow_violations, routing and antenna | 0 | 0 | routed search |
| flow_lvs, unmatched nets and devices of the routed GDS against the netlist with power pins (project row) | 0 | 0 (Netgen: circuits match uniquely) | routed search, extracted by Magic |

Each drawn block has a configuration of its own (signoff/NAME.toml, kind analog) with no DRC violation in signoff's check, an LVS match, and one row on its extraction alone at tt, ss_cold and ff_hot (benches/block_corners.toml):

| Block row | Limit | Figure | Area, wiring |
|---|---|---|---|
| core_match, spread of the eight outputs, 30 samples at tt | at most 2% | 0.69% (sample 24) | 20,018 um2, 3525 fF |
| strongarm_offset, the comparator bench's systematic offset, with the divider from its schematic | within 1.5 mV | -0.34 mV (ff_hot) | 2806 um2, 200 fF |
| divider_tap, vtap less 2/3 vdd at DC | within 0.5 mV | 7e-11 mV | 6135 um2, 73 fF |
| replica_error, vrep less 2/3 vdd with irep at vdd / (12 R) from a kit RL unit and vgate at 2/3 vdd | within 3 mV | -1.00 mV (ff_hot), +0.91 mV (ss_cold) | 2597 um2, 184 fF |
| ref_startup, iref into a copy of the DAC's 9-unit master 0.8 us after ramps of 1 and 100 us | at most 1% | 0.0082% (tt, 1 us) | 3397 um2, 259 fF |

The planted faults are all caught. The core's layout fault (one output's cascode drains strapped to its neighbour's) fails LVS. The divider's layout fault (one T segment drawn 1% short, which LVS passes) reads 1.78 to 2.17 mV on divider_tap. The start-up fault (the sense device's gate on vdd, in the schematic and the layout script alike) reads 100% on startup, and the model fault (one divider unit 127 um long instead of 172 um in both views) takes cal_yield to 0 to 3.2%. The two logic faults (the fine walk's direction swapped, and the tracking threshold at one) fail 45 and 69 checks of the logic bench.

The tracking mode's rows are the project's own. They come from the same run, on the five extracted blocks with the search as RTL through d_cosim (the idle bench with the search synthesized on the kit's transistors), except the model's rows.

| Tracking row | Limit | Figure | Source |
|---|---|---|---|
| track_quiet_moves, code moves on a steady supply, with and without 10 mV of 1 MHz ripple, 18 decisions | 0 | 0 | five extracted blocks |
| track_quiet_pct, largest filtered change of a distributed current | at most 0.05% | 0.039% (ff_hot, with ripple), 0.021% (tt) | five extracted blocks |
| track_error, replica error with the probe off during a 70 mV ramp at 2 mV/us, up and down | at most 20 mV | 12.72 mV (ff_hot, down), 9.26 to 10.96 mV in the other five runs | five extracted blocks |
| track_code, tracked code less a foreground search's code at the final supply | at most 1 LSB | 1 at every corner and direction | five extracted blocks |
| track_step, excursion beyond the final value at the carries 15/16, 31/32, 47/48 | at most 0.5 LSB | 0.0007 LSB (ss_cold), 0.0004 LSB (tt), 0.0003 LSB (ff_hot) | five extracted blocks |
| track_idle, supply current with track high, tt | at most 400 uA | 294 uA | five extracted blocks, logic on transistors |
| track_overlap, band overlap at the carries, 30 mismatch samples at tt | at least 0.2 LSB | 0.82 LSB (worst sample) | extracted core and replica, ideal reference |
| crossing_track_error at ff_hot_lowv (up) and ff_cold (down) | at most 20 mV | 9.03 mV (ff_cold), 2.38 mV (ff_hot_lowv) | five extracted blocks |
| crossing_track_code at ff_hot_lowv and ff_cold | at most 1 LSB | 1 (ff_cold), 0 (ff_hot_lowv) | five extracted blocks |
| track_yield, 1000 parts with mismatch, ripple and noise, calibrated at a random temperature and swept to 105 C, -40 C and back, within 30 mV at every clock | at least 99% | 100% at every corner (worst 29.84 mV, ff_hot); with track low 0% (worst 288 to 330 mV) | model of the five extracted blocks |
| track_cycle, 1000 parts on their DAC copies held at a random temperature, code moving more than once in 2000 decisions | at most 1% | 0% (at most one move) | model |
| track_agreement, tracked code of the model less the transistors' after a 70 mV supply step | at most 1 LSB | 1 (tt: 24 against 25), 0 (ss_cold, ff_hot) | model, five extracted blocks |

The tracked code ends one code from the foreground search's code at every corner of the ramps, which is the band's own width: the tracker steps only when the crossing has passed the next code, while the search rounds to the nearest code. With ripple, the code did not move in 18 decisions at any corner. The largest filtered change of a distributed current comes from a step common to all eight outputs when the - probe turns off. A tracking step does not overshoot because each bit parks in a diode of its own at isum's voltage (the core's description above). The same bench also prints the largest move the wrong way at the start of a step, which no row holds: 0.45 LSB at ss_cold from 31 to 32 in the same run, against 1.18 LSB before the dump diodes.

The crossings of the specification's ranges are slow at 105 C and 1.62 V (ss_hot), fast at -40 C and 1.98 V (ff_cold), slow at -40 C with low resistors (ss_cold_rlow), fast at 105 C and 1.62 V (ff_hot_lowv), and fast at 105 C with high resistors (ff_hot_rhigh). signoff/crossings.toml holds the project's rows there, and the same run gave the figures below on the five extracted blocks.

| Row at the crossings | Limit | Figure |
|---|---|---|
| comparator offset, decision, hysteresis | 5 mV, 10 ns, 1 mV | -0.44 mV (ff_cold), 1.80 ns (ss_hot), 0.29 mV (ss_hot) |
| tail margin | at least 50 mV | 78.9 mV (ss_hot) |
| tail margin, 30 samples at ss_cold_rlow | at least 50 mV | 82.6 mV |
| bank margin | at least 50 mV | 68.9 mV (ss_cold_rlow) |
| calibrated code | 2 to 61 | 12 to 42 |
| calibrated code, 30 samples at ff_hot_lowv and ff_cold | 2 to 61 | 9 to 52 |
| start-up, ramps of 1 and 100 us | at most 2% | 0.011% (ss_hot, 1 us) |

The blocks' own rows have no configuration at the crossings. Run once outside CI at all five on the extractions (signoff run of a configuration with the four blocks and the five crossings, 2026-12-26, commit 1150d48), strongarm_offset read at most 0.64 mV (ss_cold_rlow), divider_tap under 1e-10 mV, replica_error at most -1.17 mV (ff_hot_rhigh) and ref_startup at most 0.21% (ss_cold_rlow, 1 us). track_step has no row at the crossings either; run once outside CI at all five on the extracted core (signoff sim of track_step, 2026-12-26, before the other blocks were drawn), it read at most 0.0009 LSB beyond the final value (ff_cold), and up to 0.51 LSB the wrong way (ss_cold_rlow).

## Building and checking

The project needs the sign-off command `signoff`, which is installed on the design machines and in CI. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice with XSPICE and d_cosim, Icarus Verilog, Verilator, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts under $FLOW_HOME (platform sky130hd), Magic, Netgen, KLayout, Python 3, and the sky130A kit under $PDK_ROOT. `make test` makes its own Python environment with pytest under build/.

Run the whole circuit at typical, which prints the code, the calibration error and the ready time of both searches:

    make top

Run the tests of the measurement code:

    make test

`make all` builds the co-simulated search, its synthesized netlist and the GDS of every drawn block (build/layout/NAME.gds). `make model`, `make track-model` and `make agreement` run the model's benches at typical, and `make logic-tb`, `make reset-test` and `make route` the search's testbench, reset test and flow. `make signoff` runs the sign-off configurations (the whole circuit, each drawn block and the crossings), and `make crossings` the crossings alone. Rows and parts that are not met or not built yet are listed in signoff/pending with their reasons.

Three targets are too long for CI and are run by hand. `make top-gates` runs the whole circuit with the synthesized search on the kit's transistors at ss_cold and ff_hot. `make rc-extract` extracts the core with wiring resistance and prints each output's source-rail drop. `make layout/NAME.png` draws a block's layout plot. `make plot-runs PLOT_RUNS=FOLDER` repeats the datasheet's runs (about an hour), and `make plots PLOT_RUNS=FOLDER MODEL_CALIBRATIONS=FILE` draws its plots in a Python environment of its own with matplotlib, outside CI and outside `make test`.
