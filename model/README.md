# Real-number model

The model holds the analog blocks around the search as real-valued SystemVerilog, so that rtl/cal_search.sv runs unchanged against it in Verilator at 20 MHz. Every value comes from a parameter file that the model benches write at each corner from simulations of the blocks on the kit's models, with the extracted bias_core, at the corner's process and supply. The track_model bench characterises them at -40, -5, 27 and 105 C, and each parameter is interpolated in straight lines between those temperatures, so a bench can move the temperature inside one run. The model and agreement benches characterise them at the corner's temperature alone.

## Equations

| Block | File | Equation |
|---|---|---|
| reference | reference.sv | I_ref = I_0(T) (1 + s(T) (vdd - V_0(T))), reached with the time constant tau_start |
| trim DAC | trim_dac.sv | I_sum = I_ref (G[code] + e[code] - G_half when half is low - G_down while probe_down is high) (1 + s_dac (vdd - V_0)), I_probe = I_ref G_up while probe_up is high, both settling with tau |
| replica | replica.sv | vrep = vdd - (r I_sum + k I_sum^2 + q (vdd - V_r)) - r_probe I_probe |
| divider | divider.sv | vtap = a vdd + divider_offset |
| comparator | comparator.sv | cmp = (vrep - vtap - comparator_offset + noise n) > 0, decided 1 ns after each rising strobe with a fresh normal draw n |

skycalbias_model.sv joins them. Its ports are clk, vdd, temperature, tau_start, code[5:0], half, probe_up, probe_down, strobe, comparator_offset, divider_offset and noise in, and cmp, i_sum, vrep and vtap out. Every gain and resistance is a function of the temperature input. e[code] is the part's DAC error, the sum of its base, half-cell and bit errors for the bits set in the code, and the probe gains carry the part's probe errors too. The bench sets them in the package model_mismatch (mismatch.sv). random.sv holds a seeded xorshift generator with Box-Muller normal draws, so a run repeats on every simulator.

## Parameter file

The file is named with +model=PATH and holds one "name value" pair a line in SI units. A line "temperature T" opens the set characterised at T, in rising order. A file without such a line holds one set that stands at every temperature, as tests/cases/logic_model.txt does for the logic bench. A name missing from a set stops the simulation.

| Name | Meaning | Characterised from |
|---|---|---|
| reference_current | I_0, the current from cgm_ref into the DAC's master | middle point of the supply sweep |
| reference_vdd | V_0, the supply node at that point | the same point |
| reference_supply_sensitivity | s, relative slope of I_ref against vdd | supply swept 50 mV each way |
| dac_gain_0 to dac_gain_63 | G[code], the replica feed current over I_ref with the half cell on | DC sweep of every code |
| dac_half_gain | G_half, the half cell's share | codes 16, 24, 32 and 40 with the half cell off |
| dac_probe_down_gain | G_down, the share that the - probe takes from the replica feed | the same codes with probe_down high |
| dac_probe_up_gain | G_up, the + probe's sink at the replica output over I_ref | the same codes with probe_up high, the sink held at 2/3 vdd |
| dac_supply_sensitivity | s_dac, relative slope of G against vdd, mostly the units' drain voltage following the supply | code 32 with the supply swept 50 mV each way |
| dac_tau | tau, the feed current's time constant | step from code 24 to 32, remainder at 40 and 100 ns |
| replica_resistance, replica_curvature | r and k | replica fed by a swept current, least squares within 150 mV of the tap |
| replica_probe_resistance | r_probe, the added drop per ampere sunk at the output | the same sweep with 1 uA sunk at vrep, at the crossing |
| replica_vdd, replica_supply_slope | V_r, the supply at the crossing, and q, the change of the drop per volt of supply at the crossing's current | the same sweep at the supply 50 mV each way |
| divider_ratio | a | the divider's tap over the supply |

The trim current is taken at the bank's replica feed into a source held at the replica's input voltage at its crossing, so G includes the bank's ratio. The reference is simulated in a deck of its own and feeds the trim deck as an ideal source of its current, because with cgm_ref in the trim deck every point of the code sweep needs gmin stepping under the kit's simulator settings. The replica is swept in a deck of its own for the same reason. The code sweep steps in quarter codes, each bit ramped between neighbouring codes, and reads the whole codes.

## Model benches

`python3 measure/model_bench.py model` runs as the command bench model at each corner, and `python3 measure/model_bench.py tracking` as the command bench track_model, each two simulations at a time. Both characterise the blocks and run 30 copies of the comparator and the divider, each copy in a deck of its own whose header is the corner's header with MC_MM_SWITCH=1 and the seed of signoff's mismatch sample of that number (1 to 30), so the copies are the comparator bench's samples, and both estimate the noise. The model bench characterises at the corner's temperature alone and runs 1000 foreground calibrations. The track_model bench characterises at the four temperatures, runs 30 copies of bias_core under the same seeds for the DAC's step errors, and runs 1000 parts in each of three modes. The two are apart so that the model fault, which reruns cal_yield at every corner, runs the short one.

| Figure | Bench | Meaning |
|---|---|---|
| comparator_mean_mv, comparator_sigma_mv | both | mean and sample sigma of the 30 copies' offsets, each found by a 9-step bisection over 25 mV each way against its own tap, referred to the replica's 12 kohm source |
| divider_sigma_mv | both | sample sigma of the 30 copies' taps |
| noise_mv | both | input-referred comparator noise, an estimate from .noise (see below) |
| replica_fit_mv | both | largest residual of the replica fit |
| code_min, code_max, error_worst_mv | model | range of final codes and the largest error over the 1000 foreground calibrations |
| yield_pct | model | share of foreground calibrations whose final vrep lies within 45 mV of 2/3 vdd (row cal_yield) |
| dac_copies, dac_carry_sigma_lsb | track_model | number of DAC copies, and the sigma of their step from code 31 to 32 in LSB |
| track_yield_pct, track_worst_mv | track_model | share of swept parts with track high whose error stays within 30 mV at every clock after the first ready (row track_yield), and the largest error of any part |
| held_yield_pct, held_worst_mv | track_model | the same parts swept with track low |
| cycle_pct, cycle_moves_most | track_model | share of parts held at steady conditions with track high whose code moves more than once in 2000 background decisions (row track_cycle), and the most moves of any part |

Every part draws comparator_offset from a normal distribution with the copies' mean and sigma, and divider_offset with zero mean and the divider copies' sigma, because divider_ratio already carries the divider's systematic error. In the track_model bench, part n takes the DAC errors of copy n mod 30, each the copy's base, bit, half-cell and probe currents (read by superposition from codes 0, 1, 3, 7, 15, 31 and 63, the half cell off and each probe on) less their mean over the copies. The foreground calibrations of the model bench take no DAC errors. The comparator adds a fresh noise draw at every decision. The draws are seeded, so a rerun gives the same figures.

| Mode | Bench | Conditions |
|---|---|---|
| search | model | corner's temperature and supply, no ripple, track low, error read 10 clocks after ready |
| sweep | track_model | calibrated at a temperature drawn evenly from -40 to 105 C, then swept to 105 C, to -40 C and back at 0.2 K/us, with 10 mV of 1 MHz supply ripple at a random phase; the error vrep - 2/3 vdd is read mid-cycle at every clock except while a probe is on and the clock after it |
| cycle | track_model | calibrated at a temperature drawn evenly from -40 to 105 C with track high and the same ripple, then held there for 2000 background decisions |
| step | agreement | one part without mismatch or noise, track high, its supply stepped once |

A sweep at 0.2 K/us moves the crossing by one code in about 30 us, while a tracking step needs 7 or 8 decisions, about 3.4 us, so the sweep tests the band and not the loop's speed; any thermal ramp of a die is far slower. A bench fails when a copy flips at the edge of its span, when the copies show no spread (the mismatch switch is off), when the resistors make no noise, when a part gets no ready within 200 clocks, or when the model's own pass count disagrees with its table.

ngspice has no periodic noise analysis and its devices are silent in transient, so noise_mv is an estimate and is printed as one. It adds two parts in power. The first is the input pair and tail referred to the input through the pair's drain current difference, with the strobe high and the pair's drains held 0.3 V below the supply as at the start of integration, integrated from 1 kHz to 1 GHz. The band edge is an assumption and not a measurement. It is the noise bandwidth of an integration of 0.5 ns, which is about a third of the slowest decision time. The second is the noise of the replica's resistor and the divider sampled on the comparator's input capacitors, integrated over every frequency they pass, which also shows that the poly resistors make noise. KLU is turned off for .noise because it gives wrong results there.

## Agreement bench

`python3 measure/model_bench.py agreement` runs three jobs in parallel. The first runs a copy of the top deck (benches/top.sp) through $SIGNOFF_HEADER and $SIGNOFF_NETLIST to 4.2 us, reads the code of its first search 0.1 us before that and fails when ready has not risen by 4.0 us. The second runs benches/agreement_step.sp, the whole circuit with track high whose supply steps by 70 mV at 5 us, and reads the code at ready and at 21 us. The third characterises the blocks at the corner's temperature alone and runs one model calibration with no offset and no noise. code_delta is the difference of the two first codes (row model_agreement). The model then steps its supply as the transistors' deck did, and track_code_delta is the difference of the two tracked codes at the end (row track_agreement).

## Planted fault

tests/faults/divider_unit_length.patch draws the divider's bottom unit 127 um long instead of 172 um. The characterisation carries the lower ratio into divider_ratio, every modelled calibration settles low, and cal_yield fails.
