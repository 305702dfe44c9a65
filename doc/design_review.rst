Design review
=============

The channel plan was reviewed twice by readers who had only the requirements and the plan.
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
     - closed on the schematic: ``startup`` 0.49 us and ``wakeup`` 4.54 us at ss_cold (CI run of 501e9f0); the operating-point table is still to be written
   * - R2
     - At wake the TIA common mode overshoots above the PMOS pair's range, the pair turns off and its loads hold the outputs at VDD.
     - blocks start-up and wake-up at ss_cold
     - TIA inputs and outputs are clamped to vss in power-down and released after the biases are up. The CMFB pulls down through a path that works with the pair cut off.
     - second run of ``startup`` from the TIA nodes at VDD, every corner
     - closed on the schematic: the output common mode returns from VDD at every corner (``tia_release_from_vdd``)
   * - R3
     - Aux stages injected in phase with ``rf_in`` meet a secondary voltage turned by about 74 degrees, and their low output impedance loads the gates, so they subtract gain and S11 falls to about -4.6 dB.
     - blocks S11, gain, imbalance
     - Injection through small series MIM capacitors, phased to the transformer's own signal at each secondary end. Ls and Cex are sized with the aux stages in place.
     - ``balun`` prints the aux-to-transformer phase at each end; ``s11`` and ``balun`` rows
     - open: imbalance 0.86 deg and S11 -11.0 dB at worst are met, but the aux part arrives -64 and -62 degrees from the transformer part at tt; three attempts are in the design notes
   * - R4
     - The I quad takes only the in-phase part of the switch current. A tone phased to the LO at ``rf_in`` can lose 10 to 20 dB, because the RF path turns the current by up to 90 degrees.
     - blocks the gain rows by measurement alone
     - ``gain`` finds the phase θ at the I switches by ``.ac`` at the same corner, advances the tone by it and prints it.
     - ``gain`` prints ``rf_phase_deg``; ``model_gain_agreement`` (model not built)
     - closed: θ is 162 degrees at tt and the gain is 36.6 dB
   * - R5
     - The gain chain mixed two definitions of the baseband current, so the planned transimpedance was wrong by a factor of 4.5.
     - costs the model its parameters
     - One definition: the current circulating into ``bb_ip`` and out of ``bb_in``, with Z_T = 2·Rf/(1 + jf/fp).
     - ``gain`` prints ``zt_1mhz_ohm`` beside the gain
     - closed: Z_T is 4.50 kilohm at tt against 4.47 planned
   * - R6
     - A plain binary search stops on one side of the threshold and may end on the mid-scale carry, whose step errs by √63 unit mismatches; the offset budget then reached 16.5 to 17.5 mV.
     - blocks offset after trim at 3 sigma
     - Half-weight unit during the search, LSB 2.8 mV, unit current matched to 1.5% sigma, comparator designed for 3 mV sigma.
     - ``wakeup`` samples at every corner; ``trim`` prints ``carry_step_mv``
     - closed on the schematic: the worst offset after trim is 11.7 mV over 40 samples; the carry step is printed by ``trim``
   * - R7
     - At ss the TIA time constant grows to 105 ns, and three settling cycles leave 3 mV of the bit-4 swing at the strobe.
     - costs offset margin at ss
     - Bits 4 and 3 get a fifth cycle and the MSB trial is the start-up code: 46 cycles, 4.49 us.
     - ``wakeup`` at ss_hot
     - closed on the schematic: ``wakeup`` meets 15 mV at ss_hot in every sample
   * - R8
     - Holding every LO phase high for the noise run shorts ``rf_p`` to ``rf_n`` through the quads, and the budget left out switch and tank noise.
     - blocks the noise figure at ss_hot
     - ``noise`` holds only ``lo_ip`` high; the budget carries switch and tank noise.
     - ``noise`` and its printed contributions
     - closed: ``noise`` holds only ``lo_ip`` high and prints the switch, tank and transformer contributions
   * - R9
     - With the LO running the mixer is a switched conductance of about 1 mS between the TIA inputs, so the OTA offset reaches the output with a gain of five to nine, which the LO-static wake-up bench cannot show.
     - costs trim-range margin
     - OTA pair sized for 1.5 mV sigma; offset before trim budgeted with the LO running; the model takes the gain from a short LO-running run.
     - model bench (not built yet)
     - not built yet
   * - R10
     - ``lna_en`` rises 0.39 us before ``ready``, so an LNA bias that takes longer to charge the centre tap leaves the channel deaf after ``ready``, while every row still passes.
     - blocks receiving within 5 us
     - The LNA and aux bias settle within 0.3 us of ``lna_en``. ``wakeup`` holds the RF section's supply current within 1% of final before ``ready`` and counts it in ``wake_us``.
     - ``wakeup`` prints ``lna_settle_us``
     - closed on the schematic: the RF supply current settles 0.10 us before ``ready`` at ss_cold (``lna_settled_before_ready``, CI run of 75ef79c)
   * - R11
     - A half-weight unit that adds LSB/2 biases the search by one LSB, because the search keeps a bit while the output is below zero. The error becomes -1.4 to -4.2 mV, and the bit-4 residue at ss is 1.1 mV, not 0.7 mV.
     - blocks offset after trim at 3 sigma
     - Code polarity fixed (a higher code raises ``bb_p - bb_n``; a bit is kept when ``comp`` is low) and the half unit subtracts LSB/2 during the search. Budget 9 + 1.4 + 1.0 + 1.1 = 12.5 mV.
     - ``trim`` prints the half-unit step; ``wakeup`` samples
     - closed on the schematic: the half-unit step is -1.48 to -1.56 mV at every corner (``half_unit_step``, CI run of 75ef79c)
   * - R12
     - With the LO static the offset before trim is a few millivolts and the search ends within a few codes of 32, so swapped DAC bits pass every row.
     - hides wrong bit weights
     - Wake-up runs with a baseband current injected at the TIA inputs, giving about ±30 and ±70 mV before trim, each held to 15 mV after trim.
     - ``wakeup_inject`` at tt
     - closed on the schematic: the search ends within 1.04 mV with ±30 and ±70 mV injected at tt (``offset_after_trim_injected``, CI run of 75ef79c)
