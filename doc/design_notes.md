# Design notes

Each entry is a design failure met while building the channel: what failed, its cause and its fix.

## Bias

- Two stacked W=1 um diodes at 10 uA gave 1.68 V for `vcas` and `vb_cd`, not 1.3 V. The density was far too high. Widening them to W=10 um gave 1.31 V at tt.
- `vcm` came out 4% high. The L=0.5 um PMOS mirrors sat at very different drain voltages, and lengthening them to L=1 um fixed it.
- The aux bias lines settled 0.40 us after `lna_en`, later than the 0.39 us between `lna_en` and `ready`. The 10 uA branches slewed the aux gate capacitors through their bias resistors. `vb_cs` and `vb_cd` now carry 30 uA with their diodes scaled, and the RF supply current settles 0.23 us after `lna_en` at tt (scratch run of bias and RF section).

## OTA and TIA

- With the pair's n-well at VDD at 0.25 uA per square, the tail had only 0.17 V at ss_cold. The well is now tied to the common source and the pair is twice as wide, which gives the tail 0.25 V.
- A W=40 L=0.15 NMOS second stage fell into triode at a 0.25 V drain. It is now W=100 L=0.5 in moderate inversion.
- With fixed first-stage loads, a pair cut off by a high common mode would hold the outputs at VDD. The CMFB now drives those loads, and keeper currents lift the first-stage nodes so the second stage pulls the outputs down.
- The output-stage PMOS on the low-density tail line would have hung about 5 pF of gate on a 10 uA line. They have a bias line of their own.
- The start-up bench first read 2.8 us because trapezoidal ringing on the probe currents looked like unsettled bias. The bench now integrates with Gear.
- The loop could not be opened inside `tia`, so Rf, Cf and the input shunt capacitors are a subcircuit of their own (`tia_network`).

## RF front end

- S11 was -1.2 dB on the first cut. The W=100 um input pair (about 74 fF) could not resonate with the small secondary. Cex of 0.43 pF and 4.5 nH secondary halves, sized with the aux stages in place, give -17.8 dB.
- The aux stages at first only loaded the gates (+0.1 dB). The resonant secondary steps the gate voltage up to about 1.8 times `rf_in`, above the follower's output. A larger CS injection capacitor and a wider CD device raise the aux gain to +0.3 dB, but the aux signal still arrives about 60 degrees from the transformer's, against the 15 degrees that the plan asks for. Tuning the aux values alone did not get inside about 25 degrees, so the phasing of the secondary loop has to change. This stays open.
- Three recorded attempts at the aux phasing, all at tt on the schematic, none kept:
  1. CD injection capacitor at the MIM minimum (about 2 fF) and a smaller CS capacitor gave -2.8 and -16.6 degrees, NF 4.02 dB and S11 -16.5 dB. The n end still misses 15 degrees.
  2. No CD injection at all and a 4.5 um CS capacitor gave +7.9 and -7.1 degrees at tt, but -17.6 and -29.7 at ss_hot and -17.3 and -34.5 at ff_hot, and S11 at ff_hot fell to -9.9 dB. It also reaches the figure only by removing the in-phase stage.
  3. The CD output into a tap at 0.3 of the p half, with the stack resistor split and decoupled, gave -13.0 and -53.5 degrees, because the split turns the CS part by about 40 degrees.
- The cause is in the secondary. It swings 1.9 times `rf_in`, while the CD source swings only 0.36 times, because the CS drain pulls it through the stack resistor. Through any passive element the follower then mostly loads the node, and its part lands about 100 degrees away. The CS part alone sits within 25 degrees. An in-phase source larger than the secondary voltage needs a lower transformer step-up, which costs gain, NF and match. The aux stages carry 15% of the output noise at tt for +0.27 dB of gain.
- The CS device sat in triode (drain at 83 mV) because the real `vb_cd` is 1.31 V, not the 1.68 V of an early replica, and the stack resistor was 800 ohm. It is now 450 ohm, which leaves the CS drain about 0.25 V.
- The aux stack drew 0.83 mA, not 0.6 mA, because 5 um fingers did not match the W=1 um replica. The aux devices now use 1 um fingers and the LNA pair 2 um fingers, as their replicas do.

## Offset DAC and comparator

- The units were 10% apart between bits. The kit bins pfet_01v8 by total width, so W=2 nf=1 and W=8 nf=4 land in different bins. Every unit-bearing device now has one size.
- pfet_01v8 with W of 3 to 5 um and L of 4 to 8 um stops ngspice with "Vsat not positive". That bin is avoided.
- The trim range was 81.4 mV at worst over ten tt samples with a 2.76 mV LSB, mostly from the spread of the DAC bias mirror and Rf. The unit was raised to 0.625 uA, so the LSB is about 3.1 mV and the worst range is 88 mV.
- A half unit of I_unit/2 gave only -LSB/4, because current into one input alone moves the output by I·Rf and not 2·I·Rf. The half unit is a full unit into `out_n`, which gives -LSB/2.
- The DAC took 4.07 us after `en` to settle within 1%, while the search starts 1.56 us after wake-up. Its 10 uA diode current slewed 45 to 70 pF of unit gate line down from VDD. The units are now W=2 L=8 instances (about 10 pF of line) fed from a 30 uA diode, and the DAC settles 0.44 us after `en` at tt and 0.48 us at ss_cold.
- At ss_cold the RF supply current left its 1% band again for 75 ns after `ready`, so the row that holds the LNA settled before `ready` failed. When `comp_en` fell, the comparator opened its `ib_comp` path, the bias cell's sink fell into triode and kicked the mirror gate line shared by every bias output. The comparator's bias diode now stays on while the comparator is disabled (10 uA more while receiving), and the RF current settles 0.10 us before `ready` at ss_cold.
- The comparator showed up to 6 mV of false offset. The time step was too coarse while the latch resolved, so the bench uses reltol=1e-4 and a 0.5 ns maximum step.
- Offset after trim reached 8.6 mV at tt and 11.7 mV at ff_hot on sample 4, with 4.1 mV sigma over ten samples at tt, while the comparator bench read 2.41 mV sigma. The comparator was no worse in the channel than on its bench. ngspice draws device shifts in netlist order, so sample 4 is a different comparator in each deck, and in the wake-up deck its preamp pair is a 2.9-sigma draw (6.2 mV). The 20 um2 preamp pair carried 1.7 mV of the comparator's 2.4 mV sigma. The pair is now 80 um2, the latch input pair 8 um2 and the cross-coupled pairs L = 0.3 um, which gives 1.08 mV sigma on the bench and brings sample 4 to 2.6 mV after trim at every corner. The separation is in doc/monte_carlo.md.
- The comparator bench drove the comparator from 200-ohm sources with an ideal strobe, so it could not show the TIA's output impedance, its common mode or kickback into it. It now reads the TIA output, swept by opposite currents into the TIA inputs, and takes its strobe and enable through the wake-up bench's bridges.
- With the DAC and the mixer also in the new comparator bench and 100 strobes, one run took 344 s of CPU against the 20 s target. Both reach the comparator only through the TIA inputs, where 10 pF of shunt capacitance holds them, so they were left out, and the sweep was cut to 64 strobes over 20 mV. A run now takes about 40 s of CPU, still twice the target.

## Benches

- The gain bench's control block could not read `.param` values and a single-point `.ac` cannot be measured with `meas ... at=`. The bench takes values through `.csparam` and carries results between plots in variables.
