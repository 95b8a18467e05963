Design notes
============

Each entry is a failure met while building the first cut, with its cause and fix. Figures are from schematic runs in ngspice at the corner named.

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

The repeated unit lines of mirror_bank.spice were first typed out by a short loop that was not kept, and the file was edited by hand after that.

Regular-Vt PMOS bank
   With pfet_01v8 units Vsg is 1.2 to 1.3 V, so isum sat at 0.33 V at ss_cold and the DAC sinks left saturation (I_sum ripple 0.115% against 0.06%, unit error -3.4%). The bank uses pfet_01v8_lvt, which puts isum at vdd - 0.7 to 0.94 V.

Cascodes in triode at fast and hot corners
   lvt 12/2 cascodes needed about 1 V for the two-device stack, and output ripple reached 0.08% at ff, 105 C, 1.62 V. The cascodes are 12/0.5.

Slow DAC gate line
   Units of 25 um2 gave a line time constant of 33 ns, and an 8-code step took 128 ns against 100 ns. Units of 18 um2 settle in 86 ns, at the cost of matching (tt spread 1.19% to 1.41%).

Weak vcp diode
   A 0.42/8 diode left vcp at 0.06 V and overdrove the cascode bias mirror. It is 1/2.

Gain slice and replica
----------------------

Regular-Vt tail
   The ibias node sat at 0.96 V (above the bank's 0.95 V compliance) and the main tail device kept -4 mV of margin at ff_hot. The tail units are lvt and 64 um wide (Vdsat 0.086 V at tt).

Wide-swing resistor of 0.7 RL
   The main tail device kept 46 mV at ff, 105 C, 1.62 V, because the resistor drop scales with the supply and Vdsat at 105 C does not. The resistor is one full RL unit, and the pair grew from 12 to 20 um to keep cascode room at ss_cold.

Comparator
----------

Decisions on numerical error
   The first whole-circuit comparator read 10 mV inputs the wrong way and showed about 25 mV of apparent offset. Two causes were found. The NAND set-reset latch loaded outn and outp by its stored state, and trapezoidal integration took steps longer than the latch's regeneration, so Newton settled on either state. Equal inverters now sit between the latch outputs and a NOR set-reset latch, and every bench runs with method=gear, under which a 0.2 mV input resolves correctly (trapezoidal with reltol=1e-4 or trtol=1 also resolved it).

Inverted decisions when fast and cold
   At ff, -40 C, 1.98 V (a crossing) the comparator bench read every decision inverted, +4 mV as below and -5 mV as above, while the same cell with 10 ps steps decided correctly. The latch regenerated with a time constant of a few ps, and an implicit step longer than that gives the growing mode of the latch a negative multiplier, so the simulated latch flipped to the wrong side. A 50 fF MIM capacitor on each latch output slows regeneration to about 0.1 ns, after which 0.5 mV inputs resolve correctly at every corner with 1 ns steps. The slowest decision is now 1.5 ns (ss_cold), against 0.67 ns before. The crossing is kept as rows of the crossings configuration.

Benches
-------

Measures not seen by .control
   Netlist .meas results are printed but are not vectors in .control, so the top bench's arithmetic failed. Every measure is now a meas command inside .control.

Analyses run twice
   In batch mode ngspice runs a netlist .tran again after the .control block. The second run found the co-simulation already used and simulated zeros. Every analysis now sits inside .control.

Supply not saved in idle
   The idle deck's .save list left out v(vdd), from which it takes its threshold. It is saved.

Run times
---------

Timed once at tt on this machine, one ngspice thread each: the top bench runs 49 s, the idle bench 7.5 minutes with a 1 ns output step and 6 minutes with 10 ns (171.7 and 171.4 uA, so the bench uses 10 ns), the calibrated bench 14 s, the comparator bench 23 s and the startup bench about 10 s for both ramps. The first whole sign-off run took 7 minutes 52 seconds on 8 cores, led by the idle bench.

Open items
----------

- The reference alone moves 0.025% for 10 mV of 1 MHz ripple at ss_cold, above its 0.02% share. The ripple row itself (0.2%) is met.
- At ss_cold the 30-sample output spread of the bank alone reached 2.00% in a development run; the row is sampled at tt.
