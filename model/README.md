# Real-number model

The model holds the analog blocks around the search as real-valued SystemVerilog, so that rtl/cal_search.sv runs unchanged against it in Verilator at 20 MHz. Every value comes from a parameter file that the model bench writes at each corner from simulations of the blocks on the kit's models, with the extracted bias_core.

## Equations

| Block | File | Equation |
|---|---|---|
| reference | reference.sv | I_ref = I_0 (1 + s (vdd - V_0)), reached with the time constant tau_start |
| trim DAC | trim_dac.sv | I_sum = I_ref (G[code] - G_half when half is low), settling with tau |
| replica | replica.sv | vrep = vdd - (r I_sum + k I_sum^2) |
| divider | divider.sv | vtap = a vdd + divider_offset |
| comparator | comparator.sv | cmp = (vrep - vtap - comparator_offset + noise n) > 0, decided 1 ns after each rising strobe with a fresh normal draw n |

skycalbias_model.sv joins them. Its ports are clk, vdd, tau_start, code[5:0], half, strobe, comparator_offset, divider_offset and noise in, and cmp, i_sum, vrep and vtap out. random.sv holds a seeded xorshift generator with Box-Muller normal draws, so a run repeats on every simulator.

## Parameter file

The file is named with +model=PATH and holds one "name value" pair a line in SI units. A missing name stops the simulation.

| Name | Meaning | Characterised from |
|---|---|---|
| reference_current | I_0, the current from cgm_ref into the DAC's master | operating point at the corner's supply |
| reference_vdd | V_0, the supply node at that point | the same point |
| reference_supply_sensitivity | s, relative slope of I_ref against vdd | supply swept 50 mV each way |
| dac_gain_0 to dac_gain_63 | G[code], the replica feed current over I_ref with the half cell on | DC sweep of every code |
| dac_half_gain | G_half, the half cell's share | codes 16, 24, 32 and 40 with the half cell off |
| dac_tau | tau, the feed current's time constant | step from code 24 to 32, remainder at 40 and 100 ns |
| replica_resistance, replica_curvature | r and k | replica fed by a swept current, least squares within 150 mV of the tap |
| divider_ratio | a | the divider's tap over the supply |

The trim current is taken at the bank's replica feed into a source held at the replica's input voltage at its crossing, so G includes the bank's ratio. The replica is swept in a deck of its own because, in the same deck as the core, every code needed gmin stepping.

## Model bench

`python3 measure/model_bench.py model` runs as the command bench model at each corner. It writes the parameter file (model_parameters.txt), runs 30 copies each of strongarm and divider in one deck whose header is the corner's header with MC_MM_SWITCH=1, estimates the noise, and then runs 1000 calibrations. It writes $SIGNOFF_DIR/calibrations.csv with the header calibration,code,error_mv.

| Figure | Meaning |
|---|---|
| comparator_mean_mv, comparator_sigma_mv | mean and sample sigma of the 30 copies' offsets, each found by a 9-step bisection over 25 mV each way against its own tap, referred to the replica's 12 kohm source |
| divider_sigma_mv | sample sigma of the 30 copies' taps |
| noise_mv | input-referred comparator noise, an estimate from .noise (see below) |
| replica_fit_mv | largest residual of the replica fit |
| code_min, code_max, error_worst_mv | range of final codes and the largest error over the 1000 calibrations |
| yield_pct | share of calibrations whose final vrep lies within 45 mV of 2/3 vdd (row cal_yield) |

Each calibration draws comparator_offset from a normal distribution with the copies' mean and sigma, and divider_offset with zero mean and the divider copies' sigma, because divider_ratio already carries the divider's systematic error. The comparator adds a fresh noise draw at every decision. The draws are seeded, so a rerun gives the same figures. The bench fails when a copy flips at the edge of its span, when the copies show no spread (the mismatch switch is off), when the resistors make no noise, or when a calibration gets no ready within 200 clocks.

ngspice has no periodic noise analysis and its devices are silent in transient, so noise_mv is an estimate and is printed as one. It adds two parts in power. The first is the input pair and tail referred to the input through the pair's drain current difference, with the strobe high and the pair's drains held 0.3 V below the supply as at the start of integration, integrated from 1 kHz to 1 GHz. The band edge is an assumption and not a measurement. It is the noise bandwidth of an integration of 0.5 ns, which is about a third of the slowest decision time. The second is the noise of the replica's resistor and the divider sampled on the comparator's input capacitors, integrated over every frequency they pass, which also shows that the poly resistors make noise. KLU is turned off for .noise because it gives wrong results there.

## Agreement bench

`python3 measure/model_bench.py agreement` runs a copy of the top deck (benches/top.sp) through $SIGNOFF_HEADER and $SIGNOFF_NETLIST to 4.2 us, reads the code of its first search 0.1 us before that and fails when ready has not risen by 4.0 us. In parallel it characterises the blocks as the model bench does, without the mismatch copies, and runs one model calibration with no offset and no noise. code_delta is the difference of the two codes (row model_agreement).

## Planted fault

tests/faults/divider_unit_length.patch draws the divider's bottom unit 127 um long instead of 172 um. The characterisation carries the lower ratio into divider_ratio, every modelled calibration settles low, and cal_yield fails.
