# skycalbias

skycalbias is a self-calibrating bias generator on SKY130 for the resistor-loaded wideband gain stages of an optical-link receiver. A constant-gm reference and a 6-bit trim DAC set one current, which a cascoded PMOS bank copies to eight 100 uA outputs and to a quarter-scale replica of a gain-stage half-circuit. A StrongARM comparator tells the search logic whether the replica output lies above or below two thirds of the supply, and the search trims the code until it does. Every gain stage biased by the outputs then holds its output common mode at two thirds of the supply, which keeps its cascoded tail in saturation at every corner. The IP runs from 1.62 to 1.98 V on the 1.8 V devices, over -40 to 105 C.

## Design

```
               iref                     isum (32 + code + half/2 units)
  cgm_ref  ----------->  trim_dac  <--------------  mirror_bank  -----> iout0..iout7 (4 x isum each)
  beta multiplier,       20-unit master,            cascoded PMOS,      to the gain slices
  K = 8, weak inversion  base of 32 units,          1:4 outputs,
                         binary cells, half cell    1:1 replica feed
                              ^                           |
                              | code, half                | irep
                              |                           v
  clk, rst_n, restart --> cal_search  <-- cmp --  strongarm  <-- vrep --  replica
                          (SystemVerilog)  strobe   1 pF MIM     <-- vtap --  divider --> vgate (RC) --> replica gate
```

The reference runs in weak inversion, so its current is n UT ln K / R with R built from the same res_high_po unit as the load RL. The target current vdd / (24 RL) and the untrimmed current then share 1/R, and their ratio moves only with supply and temperature, which the 6-bit DAC covers with codes 10 to 44 over every corner and crossing.

After reset release a two-flop synchronizer and 20 settling clocks lead into the coarse phase, which tests codes 8, 16 and on to 56 until the replica output falls below the tap. The fine phase retests the lower edge of that bracket and then walks one code at a time, down or up, until the decision flips. Each test holds the code for two clocks and strobes the comparator on the third. A half-LSB cell is on during tests and off once the code is held, which centres the quantization error. Ready rises after the last decision, and the code is frozen while it is high. A rising restart reruns the search from the same starting state. rst_n or restart must follow a settled supply, because the code is right only for the supply at which the search ran.

| Block | File | Ports |
|---|---|---|
| cgm_ref | cells/cgm_ref.spice | vdd vss iref |
| trim_dac | cells/trim_dac.spice | vdd vss iref isum b0..b5 half |
| mirror_bank | cells/mirror_bank.spice | vdd vss isum iout0..iout7 irep |
| bias_core | cells/bias_core.spice | vdd vss iref b0..b5 half iout0..iout7 irep |
| replica | cells/replica.spice | vdd vss irep vgate vrep |
| divider | cells/divider.spice | vdd vss vtap vgate |
| strongarm | cells/strongarm.spice | vdd vss inp inn strobe cmp |
| gain_slice | cells/gain_slice.spice | vdd vss ibias inp inn outp outn |
| cal_search | rtl/cal_search.sv | clk rst_n restart cmp strobe half code[5:0] ready |
| whole circuit | cells/skycalbias.spice | vdd vss code5..code0 half strobe cmp iout0..iout7 |

The whole circuit takes the logic's outputs through sky130_fd_sc_hd__buf_2 cells. In the top bench the search runs as RTL inside ngspice through d_cosim, and in the idle bench as its synthesized netlist on the kit's standard-cell transistors.

## Results

All figures come from `signoff run signoff/skycalbias.toml` on 2026-12-25, on the schematic (no layout is drawn yet), and are the worst over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V, 105 C, low) unless a corner is named.

| Row | Limit | Figure | Source |
|---|---|---|---|
| function_tt, whole circuit calibrates at tt | at most 30 mV | 4.54 mV | schematic |
| cm_error, replica output from 2/3 supply | at most 30 mV | 4.54 mV (tt) | schematic; the extracted core is to come |
| cm_error_stretch, at tt | at most 10 mV | 4.54 mV | schematic |
| trim_range, final code | 2 to 61 | 19 to 34 | schematic |
| ready_time, from rst_n and restart | at most 4 us | 2.36 us (ss_cold) | schematic |
| startup, base current 0.8 us after ramps of 1 and 100 us | at most 2% | 0.0021% (ss_cold, 1 us) | schematic |
| slice_gain_typ | at least 10 dB | 15.6 dB | schematic |
| slice_gain, every corner | at least 6.5 dB | 14.4 dB (ff_hot) | schematic |
| slice_bw | at least 600 MHz | 957 MHz (ss_cold) | schematic |
| slice_bw_stretch | at least 900 MHz | 957 MHz (ss_cold) | schematic |
| ripple, 10 mV at 1 MHz | at most 0.2% | 0.098% (ss_cold) | schematic |
| supply_current after ready, tt | at most 400 uA | 171 uA | schematic, logic on transistors |
| current_match, 30 mismatch samples at tt | at most 2% | 1.95% | schematic; the extracted core is to come |
| tail_margin (project row) | at least 50 mV | 98 mV (ss_cold) | schematic |
| comparator_offset (project row) | within 5 mV | 0.18 mV (ff_hot) | schematic |
| comparator_decision (project row) | at most 10 ns | 1.49 ns (ss_cold) | schematic |
| cal_yield, model_agreement, logic and flow rows | | not built | signoff/pending |

The crossings of the specification's ranges are slow at 105 C and 1.62 V, fast at -40 C and 1.98 V, slow at -40 C with low resistors, fast at 105 C and 1.62 V, and fast at 105 C with high resistors. signoff/crossings.toml holds the project's own rows there (start-up, comparator offset and decision time, tail margin and calibrated code), and CI runs it. In `signoff run signoff/crossings.toml` on 2026-12-25 (schematic) the start-up error stays under 0.001%, the tail margin at or above 81 mV, the comparator offset within 0.34 mV, its decision at or below 1.33 ns, and the calibrated code between 10 and 44. A `signoff sim` of the calibrated bench there on the same day gave a gain at or above 13.6 dB and a bandwidth at or above 901 MHz, and one of the top bench at the two temperature crossings calibrated to codes 44 and 12 with errors of 3.1 and 6.7 mV.

## Building and checking

The project needs the sign-off command `signoff`, which is installed on the design machines and in CI. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, Python 3 with pytest, and the sky130A kit under $PDK_ROOT.

Run the whole circuit at typical, which prints the code, the calibration error and the ready time of both searches:

    make top

Run the tests of the measurement code:

    make test

`make signoff` runs both sign-off configurations, and `make crossings` the crossings alone. Rows and parts that are not met or not built yet are listed in signoff/pending with their reasons.
