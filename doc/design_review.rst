Design review
=============

The channel plan was reviewed twice by readers who had only the requirements and the plan, the balun change once more by a reader who had only the requirements and the changed part of the plan, the code override, the model, its bench, the logic benches and the flow by another such reader (R22 to R29), and the front end on passives derived from one geometry by one more (R39 to R47). R30 to R38 come from a reading of the drawn core and the model side by side, and R48 from a start-up run of the channel as it is wired. The reviews of R22 to R29 and of R39 to R47 came after the changes were in the tree, and their fixes followed them.
Each row below is a fault that they showed with a concrete case, the fix that the design carries, and the run that covers it.
The status says what the latest run in this tree showed; a row whose run is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 18 12

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - status
   * - R1
     - A 0.45 V baseband common mode leaves the PMOS tail of the OTA and of the comparator preamp no headroom at ss, -40 C, 1.62 V, where a pfet_01v8 needs about 1.16 V of source-gate voltage.
     - blocks gain, wake-up, offset and start-up at ss_cold
     - Baseband common mode at 0.25 V, from a ratio of poly resistors in ``bias``.
     - ``startup`` and ``wakeup`` at ss_cold
     - closed: ``startup`` 0.69 us on the schematic and ``wakeup`` 4.54 us on the extracted core at ss_cold (CI run of 125b599); the operating-point table at ss_cold (doc/op_table_ss_cold.md, commit 4157268) keeps every device that must be saturated at least 156 mV above its Vdsat
   * - R2
     - At wake the TIA common mode overshoots above the PMOS pair's range, the pair turns off and its loads hold the outputs at VDD.
     - blocks start-up and wake-up at ss_cold
     - TIA inputs and outputs are clamped to vss in power-down and released after the biases are up. The CMFB pulls down through a path that works with the pair cut off.
     - second run of ``startup`` from the TIA nodes at VDD, every corner
     - closed on the schematic: the output common mode returns from VDD at every corner (``tia_release_from_vdd``, CI run of ebd3322)
   * - R3
     - Aux stages injected in phase with ``rf_in`` meet a secondary voltage turned by about 74 degrees, and their low output impedance loads the gates, so they subtract gain and S11 falls to about -4.6 dB.
     - blocks S11, gain, imbalance
     - Injection through small series MIM capacitors, phased to the transformer's own signal at each secondary end. Ls and Cex are sized with the aux stages in place.
     - ``balun`` prints the aux-to-transformer phase at each end; ``s11`` and ``balun`` rows
     - superseded by R13 to R15 and R18: the second round of the aux stages is recorded there; imbalance and S11 are met on the extracted core (0.41 deg and -10.4 dB at worst, CI run of ebd3322)
   * - R4
     - The I quad takes only the in-phase part of the switch current. A tone phased to the LO at ``rf_in`` can lose 10 to 20 dB, because the RF path turns the current by up to 90 degrees.
     - blocks the gain rows by measurement alone
     - ``gain`` finds the phase θ at the I switches by ``.ac`` at the same corner, advances the tone by it and prints it.
     - ``gain`` prints ``rf_phase_deg``; ``model_gain_agreement`` (model not built)
     - closed on the extracted core: θ is 149 degrees at tt and the gain is 36.2 dB (CI run of ebd3322)
   * - R5
     - The gain chain mixed two definitions of the baseband current, so the planned transimpedance was wrong by a factor of 4.5.
     - costs the model its parameters
     - One definition: the current circulating into ``bb_ip`` and out of ``bb_in``, with Z_T = 2·Rf/(1 + jf/fp).
     - ``gain`` prints ``zt_1mhz_ohm`` beside the gain
     - closed: Z_T is 4.50 kilohm at tt against 4.47 planned (CI run of ebd3322)
   * - R6
     - A plain binary search stops on one side of the threshold and may end on the mid-scale carry, whose step errs by √63 unit mismatches; the offset budget then reached 16.5 to 17.5 mV.
     - blocks offset after trim at 3 sigma
     - Half-weight unit during the search, LSB 2.8 mV, unit current matched to 1.5% sigma, comparator designed for 3 mV sigma.
     - ``wakeup`` samples at every corner; ``trim`` prints ``carry_step_mv``
     - closed on the extracted core: the worst offset after trim is 1.82 mV over 40 samples (CI run of ebd3322); the carry step is printed by ``trim``
   * - R7
     - At ss the TIA time constant grows to 105 ns, and three settling cycles leave 3 mV of the bit-4 swing at the strobe.
     - costs offset margin at ss
     - Bits 4 and 3 get a fifth cycle and the MSB trial is the start-up code: 46 cycles, 4.49 us.
     - ``wakeup`` at ss_hot
     - closed on the extracted core: ``wakeup`` meets 15 mV at ss_hot in every sample (1.82 mV at worst, CI run of ebd3322)
   * - R8
     - Holding every LO phase high for the noise run shorts ``rf_p`` to ``rf_n`` through the quads, and the budget left out switch and tank noise.
     - blocks the noise figure at ss_hot
     - ``noise`` holds only ``lo_ip`` high; the budget carries switch and tank noise.
     - ``noise`` and its printed contributions
     - closed: ``noise`` holds only ``lo_ip`` high and prints the tank and transformer contributions; with the core extracted, its devices are counted together
   * - R9
     - With the LO running the mixer is a switched conductance of about 1 mS between the TIA inputs, so the OTA offset reaches the output with a gain of five to nine, which the LO-static wake-up bench cannot show.
     - costs trim-range margin
     - OTA pair sized for 1.5 mV sigma; offset before trim budgeted with the LO running; the model takes the gain from a short LO-running run.
     - ``running`` bench; model bench (``benches/running/lo.sp`` block run); ``model_selfmix_cancelled``
     - closed on the extracted core: the running mixer's conductance is 2.28 to 2.88 mS over the corners, so the OTA's offset reaches the output with a gain of 13.8 to 14.4, and the offset that the search must cancel is -61.4 to +59.3 mV at 3 sigma at worst (ss_hot), inside 80 mV (CI run of 7a8fd6d); see R35
   * - R10
     - ``lna_en`` rises 0.39 us before ``ready``, so an LNA bias that takes longer to charge the centre tap leaves the channel deaf after ``ready``, while every row still passes.
     - blocks receiving within 5 us
     - The LNA and aux bias settle within 0.3 us of ``lna_en``. ``wakeup`` holds the RF section's supply current within 1% of final before ``ready`` and counts it in ``wake_us``.
     - ``wakeup`` prints ``lna_settle_us``
     - closed on the extracted core: the RF supply current settles 0.14 us before ``ready`` at ss_cold (``lna_settled_before_ready``, CI run of ebd3322)
   * - R11
     - A half-weight unit that adds LSB/2 biases the search by one LSB, because the search keeps a bit while the output is below zero. The error becomes -1.4 to -4.2 mV, and the bit-4 residue at ss is 1.1 mV, not 0.7 mV.
     - blocks offset after trim at 3 sigma
     - Code polarity fixed (a higher code raises ``bb_p - bb_n``; a bit is kept when ``comp`` is low) and the half unit subtracts LSB/2 during the search. Budget 9 + 1.4 + 1.0 + 1.1 = 12.5 mV.
     - ``trim`` prints the half-unit step; ``wakeup`` samples
     - closed on the schematic: the half-unit step is -1.48 to -1.56 mV at every corner (``half_unit_step``, CI run of ebd3322)
   * - R12
     - With the LO static the offset before trim is a few millivolts and the search ends within a few codes of 32, so swapped DAC bits pass every row.
     - hides wrong bit weights
     - Wake-up runs with a baseband current injected at the TIA inputs, giving about ±30 and ±70 mV before trim, each held to 15 mV after trim.
     - ``wakeup_inject`` at tt
     - closed on the extracted core: the search ends within 1.04 mV with ±30 and ±70 mV injected at tt (``offset_after_trim_injected``, CI run of ebd3322)
   * - R13
     - The follower swings about 0.85 times ``rf_in`` while the gate it feeds swings about 2 times, so a coupling capacitor small enough to leave the gate alone lands its part about 85 degrees off, and one large enough for 15 degrees pulls ``sec_p`` down by 2.9 dB.
     - blocks the aux gain and phase targets
     - The CD injects at a tap of the ``sec_p`` half, 0.25 of its turns from the centre tap, modelled in the transformer.
     - ``balun`` prints the aux gain and the phase at each injection point, every corner
     - open: the CD injects at the tap, but the tap swings close to the follower's output, so its current is small; the aux parts arrive 13 to 55 degrees off over the corners on the extracted core (``balun_aux_phase``, CI run of ebd3322, in ``signoff/pending``)
   * - R14
     - "NF no higher than the passive balun" cannot hold at +2 dB: an ideal 5.1 mS in-phase current source already adds 0.66·γ of the source noise.
     - target unreachable as written
     - The target is NF within 0.7 dB of the balun with the aux outputs open, with the 6 dB row kept with margin.
     - ``noise`` prints ``nf_open_db`` and ``aux_nf_cost_db``; row ``balun_aux_nf_cost``
     - closed on the extracted core: NF with the aux stages is 0.03 to 0.24 dB below NF with them open at every corner (``balun_aux_nf_cost``, CI run of ebd3322), and the NF row is 4.55 dB at worst
   * - R15
     - +2 dB needs the CS to net about 3.3 times ``rf_in`` at its drain, which a stack resistor at ss, -40 C, 1.62 V cannot give without raising the current past the power limit.
     - blocks the target at the ss corners
     - The CS runs near weak inversion (3.5 uA/um), the follower is an LVT device so its source sits higher, and the stack resistor is as large as the headroom allows (1.3 kohm).
     - ``balun`` at ss_cold and ss_hot; the operating-point table; the crossing runs
     - partly closed: the CS keeps 0.28 V above its Vdsat at ss_cold (operating-point table), but the aux gain is 0.58 to 0.82 dB on the extracted core against 2 and 1.5 dB (``balun_aux_gain_tt``, ``balun_aux_gain``, CI run of ebd3322, in ``signoff/pending``)
   * - R16
     - The offset budget assumed the comparator bench's 2.4 mV sigma, while the worst of forty samples needed 8 to 10 mV of comparator offset in the channel.
     - costs the offset row its margin
     - The comparator's offset was measured against its own draw in the channel and on its bench; the preamp and latch pairs were enlarged, and the bench now reads the TIA output through the logic's bridges.
     - ``make mc``: 50 wake-up samples at tt and ss_hot (doc/monte_carlo.md); ``comparator_offset``
     - closed on the schematic: the comparator's offset in the channel equals its own draw (0.23 mV sigma apart); the enlarged pairs give 1.70 mV sigma in the channel, 0.91 mV on the bench (CI run of ebd3322) and 1.6 mV sigma of offset after trim over 50 samples at tt and ss_hot (``make mc`` on b9ff801)
   * - R17
     - The transformer model had no capacitance, so the passive balun was balanced to 0.00001 dB and 0.0001 degrees and the imbalance rows tested nothing.
     - hides imbalance
     - The model carries the capacitances of a stated planar geometry (primary to each secondary half, each winding to substrate, turn to turn), from the kit's met5 figures.
     - ``balun`` prints the imbalance with the aux outputs open and connected
     - closed on the extracted core: the balun is 0.27 to 0.38 dB and 0.14 to 0.41 degrees out of balance over the corners with the aux stages, and 0.17 dB and 0.58 degrees with their outputs open at tt (CI run of ebd3322)
   * - R18
     - The changed plan's own figures miss its aux targets (0.72 to 1.00 dB against 1.5 and 2 dB, phases out to -37 and +23 degrees). A sweep of 48 sizings of the same structure (aux current 1.5 to 3 times, C3 and C4 over 4:1) met no gain target, spread the phase by 66 degrees or more over five corners, and reached 1.97 dB at tt only with 0.99 dB of NF cost and S11 -7.15 dB at ss_hot.
     - the aux targets are out of reach for this structure
     - None within the structure. The reviewer proposes re-basing the targets on what the specification's rows need; the targets are the plan's and stay as they are, with the rows open.
     - ``balun_aux_gain_tt``, ``balun_aux_gain``, ``balun_aux_phase``
     - open: the three aux rows stay in ``signoff/pending`` with their figures; re-basing the targets is not a change this project makes on its own
   * - R19
     - The stack current is set by DIBL rather than by the reference: the replica diode sits at 0.7 to 0.8 V of Vds and the CS at 0.31 to 0.62 V, so the current runs from 0.29 mA (ss_cold) to 0.53 mA (ff_hot) and moves by 27% from 1.62 to 1.98 V at tt, which moves the aux phase by 15 degrees.
     - about half of the aux phase spread
     - A Vds-matched replica (a scaled copy of the stack) for constant gm.
     - ``balun`` at 1.62 and 1.98 V; the crossing runs
     - open: not mended in this round; the CS replica is still a diode at its own Vds
   * - R20
     - The plan's corners leave out ff at 1.98 V and -40 C and ff at 85 C and 1.62 V, where the aux transconductance is highest and S11 at 2.405 GHz came to -8.25 dB on the reviewer's rebuild.
     - S11 at risk after extraction
     - The S11 row takes the worst value from 2.405 to 2.480 GHz, and the crossing runs include both ff crossings on the extracted core.
     - ``s11``; ``make crossings`` (doc/crossings.md)
     - closed on the extracted core: S11 over the band is -10.4 dB at worst over the corners (CI run of ebd3322) and -10.5 dB over the seven crossings (``make crossings`` on 4157268)
   * - R21
     - Opening the supply switch of ``vb_cd`` in power-down would leave it undriven.
     - low
     - ``vb_cd`` is also pulled to ground by an NMOS on ``en_b`` in power-down, with the switch open.
     - ``power`` (power-down current at 85 C)
     - closed on the extracted core: the power-down current at 85 C is 1.28 uA at worst (ff_hot, stretch row, CI run of ebd3322)
   * - R22
     - The model's gain took the current division at the TIA input with the input impedance at 1 MHz, and applied it to the DC self-mixing and leakage terms too, where the TIA's input impedance is far lower. A DC current then reads about 1.9 dB low.
     - costs the self-mixing budget its meaning
     - The model divides the leakage terms, which mix down to DC, by 1 + G Z_in with Z_in at 1 kHz, and only the signal by the 1 MHz value; both come from the ``.ac`` block run. The self-mixing current measured with the LO running is added undivided, as it is measured at the TIA input. The other two cases of the same finding are already met: the model reads its gain at a 1 MHz tone through the one-pole Z_T, and the RF phase is taken out by the tone's advance as the gain bench does it (the running mixer adds about 8 degrees, 0.1 dB).
     - ``model_gain_agreement``
     - closed in the model: 0.15 to 0.57 dB from the transistor gain over the corners (CI run of f9d0a77)
   * - R23
     - The reviewer took an LSB of 2.5 mV, which would give a range of +77.5 mV.
     - none
     - None needed: the LSB is 3.06 mV at tt, and the trim bench holds the range at every corner and sample.
     - ``trim_range_up``, ``trim_range_down``
     - no fault in the design
   * - R24
     - A fixed LO leakage either fails the half-range condition at the corner of least gain or overfills the range at the corner of most, and one leakage phase tests one side of the range only.
     - weakens the self-mixing row
     - The leakage at the mixer input is stated as the amplitude that takes 55% of the trim range at each corner, and the model runs the wake-up with the leakage and the OTA offset in phase and in antiphase with ``lo_ip``; the row takes the worse. The offset that remains with the LNA on stays a printed figure, as the specification asks.
     - ``model_selfmix_cancelled``
     - superseded by R35: the model no longer states a leakage. It takes the leakage at ``rf_in`` from the extracted core and runs its offsets at their positive and negative 3-sigma points, and the row takes the worse
   * - R25
     - The bias start-up time and the LNA's settling time constant were stated values, while the model's parameters must come from block runs at the same corner.
     - breaks the rule for the model's parameters
     - Two block decks measure them at the bench's corner: the bias and baseband from power-down (every bias and the TIA within 1%), and the RF section's supply current after ``lna_en`` (within 1%, over ln 100). The comparator and OTA offsets and the leakages stayed stated, each printed with its reason; R35 replaced them with block runs.
     - ``model`` prints every parameter with its run
     - closed in the model bench's block runs; no parameter is stated since R35
   * - R26
     - The override's sequences were not given for every case, and a bench that expects ``ready`` at cycle 46 contradicts a skipped search.
     - cannot be checked
     - Reset and ``wake`` low take precedence over everything. With the override high at the end of start-up ``ready`` rises at cycle 20; rising during the search it stops the search at that edge and ``ready`` rises 4 cycles later; in finish and after ``ready`` the code follows ``code_in``. The logic bench expects those cycles in the override cases.
     - ``logic_bench``, ``logic_reset``
     - closed in the logic bench (datasheet, calibration logic)
   * - R27
     - ``comp`` is captured at the edge that drops ``strobe``, which would race the latch's reset.
     - none
     - None needed: the comparator ends in an SR latch that holds ``comp`` until the next strobe, so ``comp`` only moves about a cycle before the capture edge.
     - ``wakeup``, ``offset_after_trim``
     - no fault in the design
   * - R28
     - The fast view at -40 C is not the fastest for every cell (``inv_1`` rises faster at 100 C), and a 20 fF load understates ``code[5]``.
     - costs hold margin
     - The flow keeps ff at -40 C and 1.95 V. Each digital input of an analog cell drives one gate of the cell's own inverter, so 20 fF covers the load and the wiring of this small block.
     - ``logic_hold_fast``
     - closed by a run outside CI: OpenSTA on the routed layout of 24da802 (``flow/run.sh``) with the ff, 100 C, 1.95 V view alone gives 0.214 ns of hold slack and 38.80 ns of setup slack, against 0.201 ns of hold slack with the -40 C view that the flow uses
   * - R29
     - The model bench's gain transients repeat the gain bench's, at 5 of its 8 CPU minutes a corner, which puts CI over 30 minutes.
     - CI time
     - Benches share no results, and the model is held to the transistor gain of its own corner, so the transients stay. The model bench splits the gain bench's two tone runs into two decks and runs them beside its block decks, three ngspice processes of one thread each, so a corner takes about 3 minutes of wall time and 9 of CPU.
     - CI
     - the first CI run with the model (a8a8f43) took 2615 s for ``make test``, 916 s of it in the faults, where the LO phase slip ran the model bench two corners at a time at 7 to 8.5 minutes each; the side-by-side runs take 3.1 minutes at tt (``signoff sim ... model --corner tt``) with the same figures, the CI run of c5b9da6 took 2232 s for ``make test``, 359 s of it in the faults, and that of f9d0a77, with the power bench's power-down transient shortened, 2335 s, 615 s of it in the faults, on a machine where each ngspice process got about three quarters of a core; the aim of 30 minutes is not met. ``.ci/run`` now prints the CPU minutes of ``make test`` and fails above 200: the CI run of c2092e8 took 518 s and 55.4 CPU minutes on the 8-core development machine, which took 79 CPU minutes for 965372c
   * - R30
     - The transformer coupled its primary to each secondary half at 0.8 while its own stated geometry gives about 0.47 per half. With that coupling and honest Q, and nothing retuned, NF was 6.93 dB and S11 -5.7 dB at tt.
     - blocks ``noise_figure`` and ``s11``
     - scripts/passives.py computes every value of the three models from spice/passives.toml (Greenhouse sums, kit layer figures), with tests against the modified Wheeler expression, a hand case of two filaments and the inductance that ngspice reads back. The winding style is met5 on met4, a 4-turn 450 um secondary with one interleaved primary turn (coupling 0.67), and the front end is retuned on it.
     - ``noise``, ``s11``, ``balun`` and ``gain`` at every corner; tests/test_passives.py
     - closed on the extracted core: NF 3.83 dB at tt and 4.72 dB at worst (ss_hot), S11 -13.4 dB at worst, conversion gain 35.5 dB at worst, imbalance 0.022 dB and 0.52 degrees (CI run of c2092e8), whose script tests include tests/test_passives.py
   * - R31
     - Q = 8 sat on each half's self-inductance, so the windings' port Q was 8.4 to 11.2, and one series resistance was below its metal's DC resistance.
     - costs the NF row most of its margin
     - Each winding's resistance is its DC resistance times one factor, fitted so that the port Q in its working mode, with its capacitances and the other windings open, is 8. The script stops if the factor would fall below 1.
     - ``port_q`` rows (7.9 to 8.1) at tt; planted fault ``passives_q_per_section``
     - closed: the four port-Q rows read 8.00 and the planted fault ``passives_q_per_section`` is caught (CI run of c2092e8)
   * - R32
     - The noise bench took the source resistor at the corner's temperature, so NF read 0.6 dB low at 85 C and high at -40 C.
     - costs the NF row 0.6 dB at 85 C
     - scripts/noise_figure.py, the noise bench's post script, refers the source to 290 K with T read from the circuit (F = 1 + (N_total - N_source)/(N_source 290/T)); the aux NF cost uses the same figure. Its tests hold known answers at 290 K, 85 C and -40 C.
     - ``noise`` at every corner; tests/test_noise_figure.py
     - closed: NF 4.72 dB at ss_hot with the source at 290 K (CI run of c2092e8), where the old reading gave 0.6 dB less
   * - R33
     - With R30 to R32 together the NF row failed at every corner before retuning, and the aux stages met a different network.
     - blocks the specification
     - LNA pair and cascodes at W = 180 um (2.8 mA a side), degeneration 1.55 nH, Cex 9.5 um, tuning MIM 12 um, retuned on the extracted core. The aux stages were redesigned for the new network as a fourth recorded attempt and did not reach their targets (doc/aux_attempts/).
     - the specification's RF rows at every corner; ``balun_aux_*``
     - closed for the specification's rows on the extracted core (CI run of c2092e8); the aux gain and phase rows are out of reach with four records and stay in ``signoff/pending``
   * - R34
     - Magic counted the metal3-metal4 overlap under each MIM on top of the kit's MIM model (239 fF on the coupling MIMs, 79 fF on each aux input MIM).
     - costs S11 margin on silicon
     - Lone MIMs drawn and extracted (doc/mim_overlap.md) give 84.03 aF/um2 over the top plate's metal4 and 33.13 aF/um of edge; scripts/mim_overlap.py takes that out of the core's netlist, with tests on the lone MIMs and on the core. Cex is re-centred on it.
     - ``make mim-probe``; tests/test_mim_overlap.py; ``s11`` at every corner
     - closed: the core's netlist loses 697 fF under its 15 MIMs (1665 to 968 fF, build of the CI run of c2092e8), and S11 is -13.4 dB at worst with Cex re-centred at 9.5 um
   * - R35
     - The model took the OTA and comparator offsets as stated sigmas and sized its LO leakage to 55% of each corner's trim range, so ``model_selfmix_cancelled`` could not fail. With the LO running, the mixer's conductance between the TIA inputs multiplies the OTA's offset, which the LO-static wake-up sees at gain one, and at 3 sigma the budget at tt was about 96 mV against a 94.9 mV range.
     - hides a trim-range shortfall
     - The specification's wake-up rows stay on the LO-static deck. The ``running`` bench runs, for each sample, the LO-running mixer and TIA with the DAC at mid-scale and the LNA off, and the comparator on its own TIA, and combines them into the offset that the search must cancel. ``offset_running_3sigma`` judges it at 3 sigma over ten samples at every corner against the 80 mV that the trim-range rows hold, and the conductance, the offset gain and the self-mixing are reported on the nominal sample. The model takes the OTA's and comparator's sigmas from 20 mismatch draws of a block deck, the conductance and self-mixing current from the running block and the leakage at ``rf_in`` from the extracted core's capacitances, places the offsets at their 3-sigma point and prints the trim margin left.
     - ``offset_running_3sigma``, ``model_selfmix_cancelled`` and ``model_trim_margin_3sigma`` at every corner; planted fault ``model_offset_gain_doubled``; ``make wakeup-lo`` (doc/wakeup_lo.md)
     - closed on the extracted core: the offset that the search must cancel is -61.4 to +59.3 mV at 3 sigma at worst (ss_hot) against 80 mV, with the running mixer's conductance at 2.28 to 2.88 mS and the OTA's offset gain at 13.8 to 14.4; the model, with no stated value, cancels its 3-sigma offsets to 0.83 to 1.78 mV with at least 34.4 mV of range left, and the planted fault ``model_offset_gain_doubled`` is caught (CI run of 7a8fd6d). In the CI run of 125b599 the samples' new mismatch draws read -38.4 to +44.4 mV, and the fault, leaving 10.5 to 14.5 mV, is missed and listed in ``signoff/pending``. ``make wakeup-lo`` on commit 4dfa96b ran the whole transistor wake-up with the LO running at tt and ss_hot, nominal and two samples: every search ended inside the range with at most 1.32 mV left, from -10.2 and +17.5 mV before trim on the samples at tt (doc/wakeup_lo.md)
   * - R36
     - The model's IIP3 was the LNA's alone, with tones 100 and 120 kHz from the LO read as TIA input current, and no TIA swing or transfer, although the TIA clips at about 0.49 V differential, about -33 dBm in band.
     - the datasheet's linearity was not the receiver's
     - ``model/blocks/tia_dc.sp`` sweeps the TIA by ``.dc`` with the mixer attached, and the model applies the fitted limit and transfer after its one-pole TIA. ``receiver_iip3`` takes tones 5 and 9.5 MHz from the LO and reads the product at 0.5 MHz at the TIA output. The model bench also prints the in-band 1 dB compression point and the largest input before clipping, and ``make model-levels`` compares the model's gain with the gain bench at three input levels.
     - ``receiver_iip3`` at every corner; ``make model-levels`` (doc/model_levels.md)
     - closed in the model: ``receiver_iip3`` is +2.14 dBm at worst (ss_hot), the in-band 1 dB compression point -32.6 to -30.0 dBm and the largest input -34.6 to -32.0 dBm over the corners (CI run of 7a8fd6d). Open: at 8 mV available the gain bench reads 36.94 dB and the model by the same definition 38.29 dB, because the TIA's inputs stop being a virtual ground as its output nears the limit, which the model's input current leaves out (doc/model_levels.md, commit 0d5db79). The model's figures past its largest input describe the TIA output only
   * - R37
     - The specification's gain method averages 82 to 123 ns after the tone starts, 1.1 to 1.7 TIA time constants, and no run produced an IF tone at the output with the LO running.
     - the model is held to a transient
     - The row keeps the specification's method. ``make gain-if`` runs the channel at tt with the tone 1 MHz from the LO to 1.5 us and reads the output by a DFT over one IF period from 0.5 us, more than six time constants after the tone starts.
     - ``make gain-if`` (doc/gain_if.md)
     - closed by a run outside CI: on commit 7d8e265 the IF gain is 38.89 dB against 37.93 dB by the specification's method at tt, 0.96 dB higher, and a window starting 0.1 us earlier moves it by 0.09 dB (doc/gain_if.md)
   * - R38
     - No planted fault reached an offset row: none exchanged DAC bits, reversed the comparator or shortened a settling cycle on transistors.
     - the offset rows' benches were not shown to catch a slip
     - Planted fault ``dac_msb_swap``: the DAC's bit 5 and bit 4 drivers take each other's code line, so mid-scale steers 16 units and the range below it shrinks to about 49 mV. It is aimed at the trim bench, an operating point per code.
     - planted fault ``dac_msb_swap`` on ``trim_range_negative``
     - closed: ``dac_msb_swap`` is caught in the CI run of 7a8fd6d, where the range below mid-scale falls to about 48 mV (47.6 to 50.6 mV over the ten tt samples in a run of the patched copy)
   * - R39
     - Receive power: the LNA alone at the replica's 20 uA/um would draw 7.2 mA, 12.96 mW, more than the 12.4 mW stated for the channel.
     - none
     - None needed. The LNA draws 2.8 mA a side, since the pair's drain sits lower than the replica diode's; the channel draws 6.84 mA at tt, 5.57 mA of it in the LNA (operating point of the power deck on the extracted core, with and without ``lna_en``, commit 6e52b8a). The pair's size note says so.
     - ``receive_power``
     - no fault in the design: receive power 12.2 mW at tt (CI run of c2092e8); the LNA's 5.57 mA of 6.84 mA from the power deck's operating point on commit 6e52b8a
   * - R40
     - The capacitance left out the crossings of the windings (ring changes, jogs over the primary, the centre-tap lead). Counted, they bring the secondary's port Q at DC resistance from 8.62 to about 7.2, below 8, so the script's own rule fails.
     - blocks the passive models
     - Crossings are counted as plate and edge capacitance of a met3 underpass (84.03 aF/um2, 70.52 and 42.64 aF/um of edge), with the underpasses' resistance on met3, and the secondary's rings are 4 um apart: port Q at DC resistance 9.95, 10.85 nH. Cex was re-centred on the new models.
     - tests/test_passives.py (a 12 um crossing is 14.82 fF, one crossing per ring change); ``port_q`` rows
     - closed: the secondary's port Q at DC resistance is 9.95 with its crossings, and the port-Q rows read 8.00 (CI run of c2092e8)
   * - R41
     - The DC-resistance floor does not bound the winding's loss: a 2-D filament solve gives AC over DC resistance of 1.27 (secondary), 1.46 (primary) and 1.15 (degeneration) at 2.44 GHz, so the physical port Q would be about 6 to 7.3.
     - low for the rows, since the specification states Q = 8
     - None in the models, which keep the specification's Q = 8 with the DC floor. With 4 um between rings the secondary's DC-limited port Q is 9.95, above the reviewer's AC floor of about 1.22 times DC for it; the primary's is not. Listed here, not mended.
     - none
     - open: recorded, the models follow the specification's Q
   * - R42
     - Near self-resonance the port-Q reading gives a series resistance of about half of omega L / 8 for the secondary. Read as omega L / R = 8 the balun loses about 1.2 dB more, and NF at ss_hot would approach 6 dB.
     - costs margin under another reading of Q
     - None. The specification's Q is read at the winding's port, as a measured inductor's Q is quoted, and the 4 um spacing moved the self-resonance up, so the fitted factor rose from 1.08 to 1.24 times DC.
     - ``port_q`` rows
     - not taken: the port reading is the design's definition
   * - R43
     - The models use the kit's typical layer figures only; with its minimum-corner capacitance figures the secondary's self-resonance rises and S11 moves by several dB.
     - costs margin at the crossings of passives against transistors
     - scripts/passives.py writes models at the kit's minimum and maximum capacitance figures with the typical resistances (``--variant``), and ``make passive-corners`` runs the front-end benches on them at the sign-off corners. Cex was re-centred from 8.5 to 9.5 um, since the low-capacitance models read S11 -7.80 dB at ff_hot with 8.5 um.
     - ``make passive-corners`` (doc/crossings.md)
     - closed by a run outside CI: ``make passive-corners`` on 4046350 gives S11 -9.9 dB (low capacitance, ff_hot) and -9.1 dB (high, ss_hot) at worst and NF 5.12 dB at worst (doc/passive_corners.md)
   * - R44
     - The script's checks do not test the windings used: modified Wheeler differs by 8.6% at 2 turns of 450 um and by 4.5% at 4 turns of 200 um, and nothing checks the capacitance or the emitted netlist.
     - low
     - The Wheeler test names its geometries; a test reads the emitted transformer back in ngspice and holds its low-frequency inductance to the script's within 0.5%; the crossing capacitance has a hand case. No drawn winding is extracted, since the windings are models outside the drawn core.
     - tests/test_passives.py
     - closed in the tests
   * - R45
     - The noise shares given for the plan did not reconcile with its NF, and the NF script had no known-answer test.
     - low
     - The shares are computed by the same script from the same run, and its tests hold known answers, among them a matched 6 dB pad at 85 C (F = 4.705).
     - tests/test_noise_figure.py
     - closed in the tests
   * - R46
     - The MIM overlap removal had no stated test, and its edge figure is not in the kit's Magic file.
     - low
     - The edge figure comes from the lone MIMs drawn and extracted as the core is; tests hold the removal on those MIMs and on the core, where everything but the MIM overlap is unchanged.
     - tests/test_mim_overlap.py; doc/mim_overlap.md
     - closed in the tests
   * - R47
     - A CPU budget of 150 minutes meets a 30-minute aim only with five busy cores; on two cores it allows 100 minutes.
     - low
     - None: CI's limit is two hours on a machine that may have two cores, which 150 CPU minutes meets. ``.ci/run`` prints the CPU minutes and fails above 200.
     - CI
     - not taken
   * - R48
     - The start-up bench had no ``q_term``, whose 29 pF on the 25 kilohm ``vcm`` took 2.8 to 3.4 us.
     - misses start-up
     - ``vcm`` from 80 uA into eight 25 kilohm units
     - ``startup``
     - closed: 0.71 us at worst (CI run of 125b599)
