# Design notes

Each entry is a design failure met while building the channel: what failed, its cause and its fix.

## Bias

- Two stacked W=1 um diodes at 10 uA gave 1.68 V for `vcas` and `vb_cd`, not 1.3 V. The density was far too high. Widening them to W=10 um gave 1.31 V at tt.
- `vcm` came out 4% high. The L=0.5 um PMOS mirrors sat at very different drain voltages, and lengthening them to L=1 um fixed it.
- The aux bias lines settled 0.40 us after `lna_en`, later than the 0.39 us between `lna_en` and `ready`. The 10 uA branches slewed the aux gate capacitors through their bias resistors. `vb_cs` and `vb_cd` now carry 30 uA with their diodes scaled, and the RF supply current settles 0.23 us after `lna_en` at tt (scratch run of bias and RF section).
- The start-up bench placed no `q_term`, so `vcm` carried only the bias block's 1.8 pF. In the channel `q_term` hangs about 29 pF on `vcm`, which 10 uA into 25 kilohm set, and with `q_term` in the bench `vcm` and the TIA output common mode settled 2.78 (ff_hot) to 3.44 us (ss_hot) after `bias_en`, against 1.5 us (commit d284246). `vcm` now comes from 80 uA into eight 25 kilohm units in parallel, which keeps the ratio to the reference and brings the time constant to about 0.1 us. The row reads 0.47 to 0.71 us (CI run of 125b599).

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

### Transformer capacitance and the aux stages, second round

- With no capacitance in the transformer model the passive balun was balanced to 0.00001 dB and 0.0001 degrees, so the imbalance rows tested nothing. The model now carries the capacitances of its stated planar geometry, and the passive balun (aux outputs open) shows 0.17 dB and 0.59 degrees at tt. The added 0.8 pF or so at the secondary detuned the match to -8.7 dB at 2.44 GHz with the old 14.5 um Cex.
- Ideal current sources in place of the aux stages (scratch runs at tt on the schematic) showed two causes of the phase errors. A CD at a tap cannot inject much, because the tap already swings 0.55 to 0.7 times `rf_in`, close to the follower's own output, so its current is the small difference of two near-equal voltages. A CS alone at sec_n (5 mS) gave +2.9 dB, but its part landed -17 degrees at sec_n and +16 degrees at the tap. The split is the common-mode half of a single-ended injection returning through the centre tap, whose only decoupling was 1.8 pF. With 9 pF at the centre tap the same source gave -10 and -4 degrees. The tap decoupling is kept.
- Three attempts at a transistor stage, each retuned (Cex, Ls, tap decoupling) by a scripted search at tt and checked at the other corners, all on the schematic:
  1. The first cut's stack (CD on top, stack resistor, CS below) with the resistor split and its middle decoupled. The CS drain swings with sec_n, about 1.85 times `rf_in`, so R1 and the drain capacitance took about two thirds of the CS current: +0.4 to +0.75 dB at 0.4 mA. Not kept.
  2. A current-reuse stack: PMOS CS on top, NMOS CD below with its drain on the CS output, an NMOS sink at the bottom. Both devices drive the output, but the sink's noise reaches it through the CD: +1.2 dB for 0.45 dB of NF at best, and 2.3 dB of NF with a short sink. Not kept.
  3. The first cut's stack with an LVT follower, whose lower Vgs leaves room for a 1.3 kohm R1 at ss, -40 C, 1.62 V, an unsplit R1, the CS near weak inversion at 0.42 mA, and a 115 fF C4, whose lead puts the CS current in phase with the transformer's part. The searched optimum at tt alone gave +1.66 dB within 3 degrees for 0.47 dB of NF, but -25 to -37 degrees at the ss corners. Kept with a search over tt and ss_hot together: +0.98 dB, 0.0 and -2.8 degrees, 0.28 dB of NF and S11 -13.8 dB at tt; +0.72 to +1.00 dB, -37 to +23 degrees and 0.21 to 0.37 dB of NF over the corners (`signoff sim ... --schematic` on commit 1a1a82a).
- What limits the gain is the stack element. With a noiseless ideal current source as the CS load (scratch run, tt), the same CS reached +2.5 dB within 10 degrees for 0.5 dB of NF. A resistor at the CS drain loses (1.85/R1) of the node voltage as current against the CS's gm, and the headroom at ss, -40 C, 1.62 V caps R1 near 1.3 kohm at 0.42 mA. A MOS load or sink adds its own noise in place of that loss. The phase spread over corners comes from C4's lead, which moves with the MIM and poly corners. The rows balun_aux_gain_tt, balun_aux_gain and balun_aux_phase stay open with these figures.
- With the tap decoupled by 9 pF, switching vg_lna with `lna_en` would have cost about 0.1 us of the LNA's settling before `ready`. `lna_en` now switches only the cascode gates; vg_lna and the aux biases follow `bias_en`.
- On the extracted core the aux parts arrived -46 degrees at tt, against 0 and -3 on the schematic, and the input resonance fell to 2.22 GHz. The CS drain carries 36 fF of wiring to ground and 12 fF to its own gate, and sec and deg carry about 45 and 50 fF each. Cex went from 10.7 to 9.0 um and C4 from 7.6 to 6.0 um, which leaves the RF current 0.25 dB below its 2.31 GHz peak at 2.44 GHz, S11 -12.7 dB, NF 4.10 dB and the aux parts at -27 and -29 degrees at tt (extracted, `signoff sim` on the schematic sizes of this note). Over the corners the aux parts now range from -63 (ss_hot) to -4 degrees (ff_hot).

### Passives from one geometry, third round

The transformer, LNA load and degeneration models are now generated by scripts/passives.py from the geometry in spice/passives.toml, with Q = 8 at each winding's own port. The failures below were met on the schematic core (`signoff sim ... --schematic`) unless a note says extracted.

- The former transformer coupled at 0.8 per half with Q = 8 on each half's self-inductance. On its own stated geometry (a 6-turn met5 secondary, 380 um outside, 10 um wide) the script gives a port Q of only 5.3 at the metal's DC resistance, because the winding's capacitance brings its self-resonance close to 2.44 GHz. No met5 winding large enough for the LNA input reached Q = 8, so every winding is now met5 and met4 joined along its whole length (17.9 mohm/sq). The secondary is 4 turns, 450 um outside, 12 um wide.
- A first candidate with a 300 um secondary of 5.5 nH and two interleaved primary turns gave 16 to 18 mS of RF current and an NF of 7.7 to 9.3 dB at tt. The secondary's step-up was too small for the LNA's input capacitance, so the LNA and switch devices carried 60 to 75% of the output noise. The secondary was made as large as a port Q of 8 allows at DC resistance.
- On that 11.7 nH secondary the W = 100 um LNA gave 4.6 dB at tt with its devices and the switches at 46% of the output noise. The pair and cascodes went to W = 180 um at the same replica density: 3.6 dB at tt and 4.4 dB at ss_hot, for 12.2 mW of receive power.
- The noise bench's shares named the old model's resistors (rhalf_a, rsec_p) and stopped on the generated models. Each noise run now writes every device's part to a file, and scripts/noise_figure.py sums them by block and refers the source to 290 K.
- The review of this change (R40) found the crossings missing from the capacitance. With each ring change, the centre-tap lead and the jogs over the primary counted as plate and edge capacitance of a met3 underpass, the secondary's port Q at DC resistance fell from 8.62 to 7.24, below 8. With 4 um between rings it is 9.95, and the secondary is 10.85 nH at a coupling of 0.67.
- The LNA draws 2.8 mA a side, not the 3.6 mA that the replica's 20 uA/um gives a 180 um device, since the pair's drain sits lower than the diode's. The review's concern over receive power (R39) rests on the replica figure; the power bench reads 12.2 mW at tt on the extracted core.
- Extracted, on the passives with crossings, Cex of 8.5 um gave S11 of -16.2 to -22.1 dB over the corners. With the passive models at the kit's minimum capacitance figures (`make passive-corners`, review R43) it gave -7.80 dB at ff_hot, past -8 dB. Cex is now 9.5 um, which holds every sign-off corner at both extremes (table below, scratch copies of 4046350, extracted core, S11 worst in band and NF):

| Cex | passives | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| 8.5 um | typical | -19.21 dB, 3.69 dB | -22.08, 3.09 | -18.32, 4.48 | -16.15, 4.06 |
| 8.5 um | low capacitance | -8.80, 3.65 | -10.22, 2.99 | -11.10, 4.32 | -7.80, 4.10 |
| 8.5 um | high capacitance | -13.79, 3.89 | -12.57, 3.30 | -11.01, 4.79 | -15.06, 4.23 |
| 9.0 um | typical | -22.48, 3.75 | -18.00, 3.17 | -15.48, 4.59 | -19.26, 4.10 |
| 9.0 um | low capacitance | -10.02, 3.65 | -11.72, 3.02 | -13.14, 4.35 | -8.77, 4.08 |
| 9.0 um | high capacitance | -12.42, 3.99 | -11.34, 3.41 | -9.99, 4.94 | -13.58, 4.32 |
| 9.5 um | typical | -18.29, 3.83 | -15.29, 3.26 | -13.37, 4.72 | -22.50, 4.17 |
| 9.5 um | low capacitance | -11.50, 3.67 | -13.50, 3.05 | -15.83, 4.40 | -9.92, 4.08 |
| 9.5 um | high capacitance | -11.24, 4.11 | -10.29, 3.53 | -9.11, 5.12 | -12.30, 4.42 |
| 10.0 um | typical | -15.54, 3.93 | -13.30, 3.37 | -11.72, 4.87 | -18.49, 4.24 |
| 10.0 um | low capacitance | -13.28, 3.71 | -15.47, 3.11 | -19.44, 4.48 | -11.31, 4.09 |
| 10.0 um | high capacitance | -10.24, 4.24 | -9.40, 3.67 | -8.34, 5.31 | -11.21, 4.54 |

- The aux stages were searched once more on the new passives, the fourth recorded attempt (doc/aux_attempts/4_honest_passives.md). Within the 0.7 dB NF cost no sizing of the stack adds more than about 0.9 dB, a PMOS current source in place of R1 collapses the stack to 30 uA because a pfet_01v8 needs about 1 V of source-gate voltage, and a bootstrapped LVT NMOS in its place adds noise and phase error. The aux stages keep their sizes, and the gain and phase rows are marked out of reach with the four records.
- `signoff/rf_core.toml` cannot name the project's extraction for its own row, because `make build` extracts the core through that configuration before the project's netlist exists. Its `rf_gm` row simulates Magic's own netlist, which counts each MIM's plate overlap a second time, and the channel's benches simulate the corrected one.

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

## Layout

The core is drawn by layout/rf_core.tcl with the kit's generators, 168.6 by 164.7 um. The LNA sits at the bottom on the core's axis, each device as two columns of 45 fingers in the order p n | p n, with the cascodes above the pair, and is 91 um across. Its gate, source, mid and output tracks change sides at the axis, so each net of a pair has the mirror image of the other's wiring. Cex sits below the tracks under the inner columns. The tuning and coupling capacitors stack above the LNA and the switch row (M5 M7 M1 M3 | M4 M2 M8 M6) sits on top. The enable block sits about 10 um left of the LNA's tracks and the aux stages fill a band left of it. The LVT follower is drawn as 4 rows of 45 fingers above the CS device's 3 rows of 40, with the input capacitors above them, and the stack resistor and the output capacitors sit below the supply rails. The LNA's and mixer's sizes are variables in the script's DEVICES section, and the aux stages' sit at the head of their own part.

The enable block, the aux band, Cex, the tuning capacitors' ties, the coupling capacitors, the switch row and the core's bottom edge are placed from the LNA's extent and the capacitor sizes, so that a new size moves them. The redraw for the wider LNA (commit b58b93d) passed DRC and LVS at its first build because these positions were derived before it was built. At their old literal values the enable block would have sat on the outer columns, its tie to the array's ring would have crossed an outer source strap, Cex's metal3 strip would have crossed the n source track, which now starts 12 um from the axis, and the tuning capacitors' bottom-plate tie would have landed beside the smaller plate.

Our run of `signoff run signoff/rf_core.toml` on commit 1a5662b, outside CI, passed. It found no DRC error in KLayout or Magic, LVS matched 36 devices and 23 ports, LVS caught the planted source-via fault, and `rf_gm` was met at every corner, with the LNA at W = 180 um, Cex at 5.5 um (an intermediate size) and the tuning MIM at 12 um. Magic extracts 1651 fF of wiring capacitance, which counts the capacitance between the plates of each MIM. A side carries 55 fF on sec, 68 fF on deg, 321 fF on the LNA output and 332 fF on swp. The row on the core alone (at least 25 mS per side) read:

| corner | extracted, 1a5662b | schematic, 1a5662b |
|---|---|---|
| tt | 67.4 mS | 75.1 mS |
| ss_cold | 63.4 mS | 74.3 mS |
| ss_hot | 50.7 mS | 59.2 mS |
| ff_hot | 68.6 mS | 72.8 mS |

The extracted column is that run, which simulates Magic's own extraction of the drawn core. The schematic column comes from `signoff sim signoff/rf_core.toml core --schematic --corner tt,ss_cold,ss_hot,ff_hot` on the same commit. ss_hot, where the margin is smallest, is judged since 6b743ec. With the W = 100 um LNA and the passive models of its time, the CI run of ebd3322 read 29.7 mS at ss_hot and 37.9 mS at tt on the extracted core.

With Cex at 9.5 um on the passives of this round, the CI run of c2092e8 passes `signoff run signoff/rf_core.toml`, with `rf_gm` from 41.7 mS (ss_hot) to 58.3 mS on Magic's own extraction, which carries 1665 fF of wiring.

Magic counts the metal3-metal4 overlap under every MIM as wiring, although the kit's MIM model holds the plate capacitance. Lone MIMs drawn and extracted as the core is show 84.03 aF/um2 over the top plate's metal4 and 33.13 aF/um along its edge ([mim_overlap.md](mim_overlap.md)). Since commit 6839e28 the netlist that the channel simulates has that overlap taken out, and the MIM devices and all other wiring are kept. `make build` on 6839e28 prints 1568.7 fF of wiring in Magic's extraction of the core and 815.0 fF after 753.7 fF is taken out under its 15 MIMs, by pair of plate nets:

| plate nets | MIMs | Magic | taken out | left |
|---|---|---|---|---|
| lna_p xmix_swp, lna_n xmix_swn (coupling) | 3 of 30 um each | 238.910 fF | 232.792 fF | 6.118 fF |
| rf_in xaux_gate_cd (aux input) | 1 of 30 um | 79.226 fF | 77.597 fF | 1.628 fF |
| rf_in xaux_gate_cs (aux input) | 1 of 30 um | 79.301 fF | 77.597 fF | 1.703 fF |
| lna_p vss, lna_n vss (tuning) | 1 of 22 um each | 55.426, 55.490 fF | 42.105 fF | 13.321, 13.385 fF |
| vss xlna_cas_gate (cascode gate) | 1 of 15.5 um | 42.107 fF | 21.187 fF | 20.920 fF |
| sec_p deg_p, sec_n deg_n (Cex) | 1 of 9 um each | 13.997, 14.002 fF | 7.370 fF | 6.627, 6.632 fF |
| xaux_source_cd aux_p (CD output) | 1 of 10.2 um | 10.175 fF | 9.387 fF | 0.789 fF |
| xaux_drain_cs aux_n (CS output) | 1 of 6 um | 3.959 fF | 3.388 fF | 0.571 fF |

Of the 14.0 fF between sec and deg on each side, only 7.37 fF is the overlap under Cex, 4.4% of its 169 fF in the kit's typical model. The other 6.6 fF is wiring between the two nets and stays. What remains on the coupling and aux input pairs is mostly the metal4 sidewall between each top plate and its bottom-plate contact. On commit 1a5662b `make build` prints 1651.1 fF of wiring and 964.8 fF after 686.2 fF is taken out. There each side keeps 10.5 fF of wiring between sec and deg beside the 2.9 fF of overlap under Cex, which is 16% of the 65 fF that the kit's typical model gives a 5.5 um Cex.

The match moved as the extraction lost that capacitance. `signoff sim signoff/rx_channel.toml s11 --corner tt` (extracted core, schematic bias and q_term) reads -12.78 dB at worst from 2.405 to 2.480 GHz and -14.28 dB at 2.44 GHz on commit 965372c, before the change, and -11.96 and -13.42 dB on 6839e28. Over `--corner tt,ss_cold,ss_hot,ff_hot` the worst in band goes from -16.81 to -15.65 dB at ss_cold, from -15.19 to -14.71 dB at ss_hot and from -10.39 to -9.75 dB at ff_hot, so every corner still meets -8 dB. The `rf_gm` row of signoff/rf_core.toml still simulates Magic's own extraction, which counts each MIM twice.

Cex was re-centred on the corrected extraction of the wider LNA, first on the passive models of commit 691e744 and then on those with crossings (RF front end, third round).

The tuning MIM hardly sets the RF current at 2.44 GHz on the wider LNA either. With Cex at 5.5 um and the passive models of 691e744 the `core` bench at tt reads 68.4, 68.0, 67.4, 66.5 and 65.3 mS for 8, 10, 12, 14 and 16 um on the extracted core (scratch copies of 1a5662b), and 77.3, 76.6, 75.1, 72.6 and 68.7 mS for 4, 8, 12, 16 and 20 um on the schematic. The current rises as the MIM shrinks, so 12 um is no peak, and an 8 um MIM would add 1.5%. It stays at 12 um.

The failures below were met on commit defbd06 and its scratch copies, unless a note names another commit, and on the extracted layout unless it says otherwise.

- The mid plate of each LNA column is wider than 3 um, so Magic's rule met2.3b asked 0.28 um to the source and output rails beside it, not the 0.2 um drawn. The rails now start 0.15 um from the row centres.
- LVS matched 8 transistors against 4. Each device is drawn as two columns, and each column pair formed its own mid node, which is two stacks in parallel rather than one. The columns of each device now share their mid node through a pair of metal3 tracks over the mid plates.
- The enable block's pull-downs reached vss only through the substrate, which signoff's LVS refuses. Their guard rings are now tied in metal to each other and to the array's ring.
- The unused gate contacts of the single-finger devices were below the metal1 minimum area (met1.6). They are widened.
- The swp via2s of the innermost switches sat beyond the metal3 plate that carries swp up from the coupling capacitors, and left metal3 slivers (met3.2). The plate now reaches 0.6 um from the axis.
- The aux input capacitors were first placed inside another cell, because the helper that reads a device's extent left that cell open for editing. The helper now reopens rf_core.
- source_cd lost its output capacitor: the metal3 line to the capacitor stopped short of the line to the stack resistor. Both now run up to the via under the device.
- A trial resize of the aux stages (CD 3 rows of 42, CS 57 fingers, two 26 um input units, 4.5 and 9.2 um output capacitors, R1 2.85 by 1.1 um, 28 um bias resistors) failed DRC and LVS in a scratch copy: the CS device became wider than the CD one, so the CD's straps crossed it, and the smaller input capacitors pulled the gate lines over the devices. The straps now run outside the wider device and the gate lines stay right of them. The same trial then passed DRC and LVS with the core's outline, the LNA and the mixer unchanged.
- The row on the core alone (`rf_gm`, at least 25 mS per side) reads 26.7, 23.7 and 30.2 mS at tt, ss_cold and ff_hot, against 32.6, 30.6 and 35.2 mS on the schematic (`signoff sim signoff/rf_core.toml core --schematic` at each corner). Most of the loss is capacitance on sec and deg, about 50 and 60 fF a side, which detunes the input. We reran the extracted deck of defbd06 in scratch copies with capacitors taken out:

  | capacitors taken out | tt | ss_cold |
  |---|---|---|
  | none | 26.7 mS | 23.7 mS |
  | wiring, keeping the capacitance Magic extracts between the plates of each MIM (4 to 9% of its value) | 29.4 mS | 26.1 mS |
  | that plate capacitance, keeping the wiring | 28.6 mS | 25.3 mS |
  | all of sec's but the Cex plate capacitance | 28.7 mS | 25.4 mS |

  Routing alone cannot close the row at ss_cold. With Cex at 12 um, drawn and extracted in a scratch copy of defbd06 (`set cex_size 12` and a matching schematic), it reads 36.3, 33.0 and 39.6 mS. Cex is now 10.7 um and the row is met (table above).
- On the extracted core of 6b743ec the RF current out of the on switches (`i(vsw_p_a)` of the balun bench at tt) peaks at 2.176 GHz, 10.8% below 2.44 GHz, where it reads 34.5 mS against 39.4 mS at the peak. The schematic peaks at 2.287 GHz. Swept from 2.2 to 2.7 GHz in a scratch copy of the bench, the current only falls, so the sweep was widened to 1.6 to 3.0 GHz. With only the tuning MIM (C3, C4 of lna) resized in the extracted netlist, it reads:

  | tuning MIM | peak | at 2.44 GHz |
  |---|---|---|
  | 22 um | 2.176 GHz | 34.5 mS |
  | 15 um | 2.201 GHz | 37.8 mS |
  | 8 um | 2.217 GHz | 38.8 mS |
  | 4 um | 2.221 GHz | 38.9 mS |

  The tuning MIM cannot move the peak within 1% of 2.44 GHz. The output node is loaded by the mixer's coupling capacitors in series with the on switch and the baseband capacitors, so its differential impedance peaks at only 75 to 82 ohm, at 1.5 to 1.7 GHz, and the current follows the input instead. The gate-source voltage peaks at 2.220 GHz extracted and at 2.350 GHz on the schematic, whatever the tuning MIM, so the peak has to be moved in the input network (Cex, the secondary or the degeneration). The tuning MIM stays at 22 um. Cex, cut to 9.0 um afterwards for the match (second round of the aux stages above), moves the peak to 2.31 GHz, and the current at 2.44 GHz is 0.25 dB below it (extracted, tt).

## Calibration logic, stock flow

- The first flow run took ss at 100 C and 1.60 V as its slow corner. Timed afterwards with ss at -40 C and 1.60 V (scratch OpenSTA run on that run's final layout and SPEF), the same layout had 0.52 ns less setup slack and 0.10 ns less hold slack, down to 0.16 ns on the removal check of `rst_n`, which the flow had not repaired at that corner. At 1.60 V the sky130_fd_sc_hd cells are slower cold than hot. The slow corner is now ss, -40 C, 1.60 V, and the flow repairs hold there too.

## Benches

- The gain bench's control block could not read `.param` values and a single-point `.ac` cannot be measured with `meas ... at=`. The bench takes values through `.csparam` and carries results between plots in variables.
- With the core extracted finger by finger (568 devices for 18), the gain and power transients had not finished after 18 CPU minutes, against 5 on the schematic, which would have broken the gain bench's 20-minute limit in CI. The channel now simulates Magic's extraction with the fingers of each device merged (`scripts/merge_fingers.py`, `extracted` in signoff/rx_channel.toml); the balun bench at tt reads the same within 0.3% either way, and the gain bench takes 5.2 minutes.
- A scratch deck run with bare ngspice stopped in BSIM4's parameter checks on the 7-finger vb_cs replica. The kit's models need `set ngbehavior=hsa`, which signoff writes into its own .spiceinit; scratch runs now set SPICE_USERINIT_DIR to a folder holding that line.
- The first CI run with the model bench (a8a8f43) took 2615 s for `make test`, against 1673 s before. The faults took 916 s of it, because the LO phase slip reruns the model bench at every corner, two at a time, and each run took 7 to 8.5 minutes, 5 of them in the gain bench's two transients one after the other. The model bench now runs those two transients as two decks beside its block decks, and takes 3.1 minutes at tt with the same figures.
- The power bench took about 10 minutes a run, nearly all in its 2 us power-down transient, because the LO sources, held at zero, still put an edge every 100 ps into the time step. In power-down they now get a period of 1 ms. The free time step then rang in the supply current (4.1 uA peak to peak at ff_hot, 85 C) and read 1.371 uA against 1.275 uA, so the step is held to 0.1 ns, where the current is flat to 0.06 uA and reads 1.2753 uA as before. A run now takes about 2.5 minutes (`signoff sim signoff/rx_channel.toml power --corner tt,ff_hot` reads 0.12741 and 1.275345 uA, as in the CI run of c5b9da6). The ss corners, at 14 nA, moved from 14.07 to 13.17 nA (CI run of f9d0a77).
- The layout fault's build was `make layout`, which now also extracts and merges; the extraction refuses a layout that fails LVS, so the fault's build failed instead of its check. The fault now rebuilds only the GDS.
- CI timed only the wall clock of `make test`. A clean CI run spent about 250 CPU minutes in it, more than two cores give in two hours, and `make test` of 965372c took 79 CPU minutes on the 8-core development machine (4671 s user, 84 s system). `.ci/run` now runs it under `scripts/cpu_time.py`, which prints the user and system time of every process below it, orphans included, and fails above 200 minutes. A process still running 300 s after `make test` ends is killed and fails the run, so that a stray one cannot hold CI. The CPU times in the entries below are single runs on the development machine, each pair taken one after the other under the same load.
- The wake-up bench took 27 s of CPU a run, and a whole run has 48. Its 0.5 ns maximum step set 12,000 of its 14,230 time points, although only the clock edges and the strobes need short steps, and they cut the step themselves. The step may now grow to 5 ns, and a run takes 11.5 s with 4,200 points. The two settling times were the last time point outside their band, which reads early by up to a step, so each is now interpolated between that point and the next. Runs of `signoff sim signoff/rx_channel.toml wakeup --corner tt,ss_hot --samples 3` and of `wakeup_inject --corner tt` on 217ecfd, against the same on 965372c (extracted core), keep every final code, and every offset within 1e-5 mV. `wake_us` reads 0.05 ns less (4.538138 against 4.538188 us at tt), because the clock reaches the logic at the first time point after its threshold crossing, now 0.20 ns after it instead of 0.25 ns. `lna_margin_us` falls by 0.03 to 0.46 ns (0.19935 against 0.19975 us at tt). At tt the interpolated reading at the old 0.5 ns step falls by as much and lies within 0.13 ns of the new run, so the difference is the old reading's bias.
- The comparator bench took 16 to 17 s a run, and a whole run has 30. The latch's regeneration and reset take about 150 time points at every strobe, and the run went on through the whole 64-cycle ramp, although the offset is settled at the strobe that flips the output, near the middle. The run now stops once the output has flipped, but not before 1.5 us, and takes 8.4 to 10.8 s. On samples 1 to 3 at tt (`signoff sim signoff/rx_channel.toml comparator --corner tt --samples 3`, 5d23df3 against 965372c, schematic) the offset, the ramp step and the decision time are identical. The reported comparator current, which no row takes, was averaged from 1 to 6.5 us, a window that ended mid-cycle. It is now averaged over whole cycles from 1 us up to the flip and reads 0.04 to 0.06% lower (21.588 against 21.601 uA in sample 1).
- The power bench took 48 s a run, 5 runs, half of it in the power-down transient at its 0.1 ns step. That transient did not start at rest. With the channel off, the operating point leaves the comparator's output latch balanced, where it draws 82 uA at tt and 85 C, and the trapezoidal rule's error tipped it over in the first nanoseconds. The ringing in the entry above followed that kick. A `.nodeset` now sets the latch to the state that those runs ended in, so the power-down run starts at rest with a free step, and the deck voids a run whose latch is still balanced at the end. A run takes 24 s. `signoff sim signoff/rx_channel.toml power` on 2508ede reads every row figure as `make test` of 965372c did (0.1274052, 0.01316772 and 1.275345 uA at 85 C, and 7.859119 against 7.859118 mW, extracted core). The power-down current printed at tt and 27 C, which no row takes, moved from 6.38 to 5.95 nA, since that operating point had settled in the other latch state. That state draws 7% more at 85 C (0.1367 against 0.1274 uA at tt).
- The model bench took 3.3 CPU minutes a run, two thirds of it in the gain bench's two transients. Taking the gain bench's figure from the same signoff run would have cut it to 1.1 minutes (commit bd309a5), but benches share no results, so the model bench simulates its own transients again (8c0933f).
- After these changes a whole `make test` comes to about 53 CPU minutes on the development machine, against 79. The sum is wake-up 48 runs of 11.5 s, comparator 30 of 9.7 s, power 5 of 24 s, gain 4 of 133 s, model 4 of 61 s and 4 of 195 s under the LO phase fault, trim 48 of 2.7 s with its fault's 4, start-up 4 of 9 s, loop gain 8 of 3 s, the front-end benches 12 of 0.7 s, the stock flow 158 s, the logic bench 7 s, and 290 s for signoff itself, the build and the core's checks, the part of the 965372c run that its benches do not account for. If CI keeps its ratio of 250 to 79, that is about 167 CI minutes, under the limit of 200 but above the 150 that two cores give in two hours. What remains is mostly LO-running transients. The gain bench's 4 runs and the model's 4 runs under the fault take 22 of the 53 minutes, and their 300 LO periods at a 4 ps step are what the row and its accuracy need. At 8 ps the gain reads 0.014 dB lower (36.153 against 36.167 dB at tt, with 36.176 dB at 1 ps), and the model's block run at 8 ps moves its mixer conductance by 1%. That estimate counted the model bench's shared gain, which was withdrawn (8c0933f).
- `make test` of 5879bcf, with the 6 ps gain step, the wake-up deck at the default tolerance and its 20 ns step, and the power bench's `.ic`, used 57.7 CPU minutes and 536 s on a fresh clone (`.ci/run`, development machine), against 79 minutes for 965372c and 62.4 for 07f5c0d. The model bench is the largest share: four runs and four more under the LO phase fault, each about 3 minutes of CPU, two thirds of it in the gain transients that the model is held to. The CI run of c2092e8, which differs from 5879bcf only in comments, the passive models' header and the fault patch, used 55.4 CPU minutes and 518 s with the same figures. If CI's machine takes 250 minutes where this one takes 79, these runs are about 175 to 183 minutes there, under the limit of 200 and above the aim of 150.
- The `.nodeset` of the power bench did not hold the latch: at the crossing ff, -40 C, 1.98 V, high passives (`make crossings` on 0f94c55) the run ended with the latch balanced and voided itself, and at ff_hot the power-down run fell into the other state (1.3714 against 1.2753 uA at 85 C). The latch is now held by `.ic` while the operating point is found, which gives 1.2761 uA at ff_hot, 85 C and a resolved latch at that crossing (`signoff sim` of the power bench on the commit after 0f94c55).
- On the retuned front end, `make test` of 8c0933f (`.ci/run` on a fresh clone) used 72.0 CPU minutes on the development machine, against 79 for 965372c, since the model bench simulates its own gain again and the LO-running transients carry the new transformer model. Run one at a time at tt, the gain bench took 162 s, the model bench 231 s (two gain transients, 61 s in its LO-running block), the wake-up bench 14.5 s and the power bench 32 s a run.
- The gain bench's two transients held the step to 4 ps. At 6 ps a run takes 113 to 118 s instead of 162 to 174 s, and the conversion gain moves by at most 0.004 dB (37.93113 against 37.93071 dB at tt, 38.07696 against 38.08018 dB at ss_cold, 35.47287 against 35.47288 dB at ss_hot, 37.60470 against 37.60459 dB at ff_hot, extracted core, commit 8c0933f and the same with the step changed). The model bench's own gain decks are split from this bench, so they follow. At 8 ps the run costs as much as at 6 ps and reads 0.02 dB high. The model bench's LO-running block gains nothing at 6 ps (66 against 61 s), and a shorter window there moves its current by 5%, so it stays as it is.
- The wake-up deck carried `reltol=1e-4`, which the comparator bench needs while the latch resolves. In the wake-up runs the decisions lie far from their thresholds, and with the default tolerance the final codes are the same and every offset and settling time agrees within 2e-8 relative on the nominal runs and samples 1 to 3 at tt and ss_hot (`signoff sim signoff/rx_channel.toml wakeup --corner tt,ss_hot --samples 3` on 8c0933f, extracted core, with and without the option). A run takes 9.0 s of CPU instead of 11.5 s, so the option is gone from that deck.
- The wake-up deck's step may now grow to 20 ns between the clock edges and strobes, which cut it themselves. On the same eight runs the final codes, wake-up times and offsets are unchanged to 1e-8 relative, and `lna_margin_us` reads up to 1.8 ns lower (0.11867 against 0.12043 us at ss_hot, sample 1), since the RF current's re-entry into its band is interpolated across longer steps. The runs take 20% less CPU (58.9 against 73.6 s for the eight).

## Corner crossings

The first crossing run (`make crossings JOBS=2` on commit 9d6cb94, schematic) met every row outside the front end, and the front end missed as below, because the transformer model had gained its capacitances and the match was not yet retuned. The run of record (`make crossings JOBS=5` on commit 4157268, extracted core, `doc/crossings.md`) meets every row of the specification at all seven crossings: S11 at worst -10.5 dB, NF 4.97 dB and conversion gain 34.3 dB. Only the aux rows miss there, as they do at the sign-off corners (aux gain 0.64 to 1.04 dB, aux phase 19 to 44 degrees).

- On 9d6cb94, S11 missed -8 dB at six of the seven crossings, from -4.35 dB (ff, 85 C, 1.98 V, poly and MIM high) to -7.27 dB (ss, 85 C, 1.62 V, low). Only ss, -40 C, 1.62 V with low passives meets it, at -8.49 dB. The same design also misses at the sign-off corners (tt -5.86 dB, ss_cold -5.11 dB, ss_hot -4.58 dB, ff_hot -6.90 dB from `signoff sim signoff/rx_channel.toml s11 noise balun --corner tt,ss_cold,ss_hot,ff_hot` on commit b427892, schematic), so the match has been off centre since the transformer model gained its capacitances.
- Over the crossings S11 broadly follows the LNA's RF transconductance, from 20 mS at -4.35 dB to 45 mS at -8.49 dB. The reference is 1.2 V across a poly resistor, so high poly lowers every bias current and with it the real part of the degenerated input, and fast devices at 85 C lower it further. The retuned match (Cex 9.0 um, Ls 0.9 nH) holds over this spread.
- On 9d6cb94 the noise figure missed 6 dB at ff, 85 C, 1.62 V, typical passives (6.65 dB), at ff, -40 C, 1.98 V, high (6.60 dB) and at ff, 85 C, 1.98 V, high (7.98 dB). These are the crossings with the least RF transconductance (20 to 26 mS), where the switches carry 30 to 41% of the output noise. The sign-off corners miss too (tt 6.03 dB, ss_cold 6.49 dB, ss_hot 7.30 dB, same run as above).
- On 9d6cb94 the aux stages took gain away at five of the seven crossings (`aux_gain_db` from -0.07 to -0.39 dB), and their parts arrive 43 to 140 degrees from the transformer's. The second round of the aux stages (RF front end above) turned this into a small gain.

## Model

- The first cut of the model took the conversion gain as the RF transconductance with lo_ip held on (37.9 mS at tt), times the 25% mixer's sqrt(2)/pi, times Z_T at 1 MHz (4.50 kilohm). That gives 37.7 dB against 36.2 dB on the transistors at tt (extracted core), 1.5 dB high. With the LO running, the switches and coupling capacitors form a conductance of about 1.5 mS between the TIA inputs (the same one that gives the OTA offset its gain of 8.6, design review R9), and the TIA's input impedance at 1 MHz is 159 ohm, so only 1/(1 + 1.54 mS x 159 ohm) = 0.80 of the mixer's current reaches the feedback network. The model divides by that factor, with both values taken from block runs, and reads 35.8 dB at tt (0.36 dB low), from the model bench run by hand at tt (`python3 scripts/model_bench.py` with a signoff run folder's header and cells) on the files of 50bfc3d.
- The review of the model (R22, R24, R25) found three faults in it. The DC leakage terms were divided by 1 + G Z_in with Z_in at 1 MHz (159 ohm at tt) instead of its 11 ohm at 1 kHz, which read them about 1.9 dB low. A fixed leakage of 2.2 mV took 65.5 mV of a 95 mV range at tt, too little at some corners and too much at others. The bias and LNA settling times were stated values, not block runs. The DC terms now use Z_in at 1 kHz, the leakage is sized to 55% of each corner's trim range and run in both phases, and two block decks measure the settling times.
- A tone in quadrature with lo_ip gives -2 uA of circulating current at tt against 14.3 uA in phase, so the running mixer turns the RF phase by only about 8 degrees from that of the .ac run, which the gain bench uses. The loss above is not a phase error.
- The first two-tone run drove the model with a real envelope, which is a pair of tones on both sides of the LO, and read the third-order products 2.5 dB low (9/16 of g3 instead of 3/4). The model now takes the envelope's in-phase and quadrature parts, so each tone lies on one side of the LO, and the LNA's cubic acts on the envelope's magnitude. A known cubic then gives the textbook intercept, sqrt(4/3 g1/|g3|), to 0.01 dB.
- The LNA is a pseudo-differential pair with no tail, so the square-law parts of its DC transfer cancel and the third-order term is only the short-channel part: k3 = -0.50 per square volt at the gates at tt. The model's IIP3 from it, +1.2 dBm, is an upper bound, because the model has no limit on the LNA's output swing or the switches' overdrive.
- The first fit of the TIA's transfer left its third-order term free. At ss_cold the output keeps rising past the knee (from 0.482 to 0.495 V as the linear output goes from 0.55 to 0.81 V), and the free term came out expansive (-0.11 per square volt) to follow it. In the two-tone run with the blockers that term cancelled part of the LNA's product, and the channel's intercept read +2.75 dBm against the LNA's +2.45 dBm (`signoff sim signoff/rx_channel.toml model --corner ss_cold` on the working tree just before 0d5db79). The fit now ties the third-order term to the sweep's small-signal cubic, which is compressive at every corner (-0.0018 to -0.0050 per square volt), and fits only the limits and the knee. The intercept at ss_cold is then +2.31 dBm, below the LNA's (doc/datasheet.md, Linearity).
- The seven resistors added to `bias` on 9e499e1 moved the kit's per-instance mismatch draws, so every sample and the model's 20 spread draws took new values. The model's OTA sigma fell from 1.42 to 1.50 mV to 1.33 to 1.38 mV, and the patched model of `model_offset_gain_doubled` now leaves 10.5 to 14.5 mV after the search, under the 15 mV of `model_selfmix_cancelled`, so the fault is missed (CI run of 125b599). It stays in, listed in `signoff/pending`. Not mended.

## Offset with the LO running

- The LO-static wake-up sees the OTA's offset at gain one, while the search runs with the LO on. The running mixer puts 2.28 to 2.88 mS between the TIA inputs (running bench on the nominal sample, extracted core, CI run of 7a8fd6d), so the OTA's offset reaches the output 13.8 to 14.4 times larger, against the 7 to 9 that the plan assumed before the front end was retuned. With the OTA at 1.35 to 1.42 mV sigma over the bench's samples, the offset that the search must cancel reaches -61.4 to +59.3 mV at 3 sigma (ss_hot), against the plan's 40 mV. It stays inside the 80 mV that the trim-range rows hold, with 18.6 mV to spare, so the input pair was not changed. A Q path that adds the other path's offset through a cross conductance as large as the own one would take it to about 85 mV, so that work must enlarge the pair or the range.
- The first running bench was one deck that also swept the comparator with the LO off. Its ramp at reltol=1e-4 with the whole RF section in the matrix took 224 s of a 320 s run. The bench is now a command bench with two block decks, the LO-running mixer and TIA, and the comparator on its own TIA with 1 mV steps, and a sample takes about 32 to 40 s of CPU (`signoff sim ... running`, tt, on the files of 6eb8d9b).
- The LO-running transient was 100 LO periods, averaged over the last 40. Averaged over periods 20 to 40 the conductance reads 0.45% below that, and the self-mixing current 0.5 nA (at tt), so both the bench and the model now stop at 40 periods. The model bench fell from 3.5 to 2.8 CPU minutes a corner.
- The model's sigmas were first taken from 20 copies of the TIA and comparator in one deck. Copies that shared one bias line got a twentieth of the OTA's current each and stayed clamped. With a bias cell each, the operating point needed gmin stepping and took 97 s, and an .ac for the preamp gain doubled it, because ngspice solves the operating point again. The spread is now one small deck per mismatch draw, 0.8 s each.
- A `.param MC_MM_SWITCH=1` after the run's header reached only part of the kit's mismatch and gave offsets of about 10 uV. `setseed` with `reset`, `mc_source` and `option seed` all drew the same values again. Each draw therefore includes its own copy of the run's header with the switch on and the seed set, as a sample's header has them.
- The model took the OTA and comparator offsets and two LO leakages as stated values, and sized the mixer-input leakage to 55% of each corner's trim range, so its self-mixing row could not fail. The extracted core couples the LO lines to `lna_p` and `lna_n` by equal capacitances of a few aF and to nothing on the LNA's input side. The model now takes the self-mixing with the LNA off from the running block (-27 to -50 nA, -0.15 to -0.23 mV at the output, CI run of 7a8fd6d), the leakage at `rf_in` from the extracted capacitances (none), and the offsets from the spread at their 3-sigma point.
