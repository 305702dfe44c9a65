# Aux stages, attempt 4: on passives derived from one geometry

The transformer, LNA load and degeneration models were rebuilt from one stated geometry (spice/passives.toml, Q = 8 at each winding's port), the front end was retuned on them (LNA pair and cascodes at W = 180 um, Cex and the degeneration re-centred), and the aux stages were redesigned for the new network.
A lossier passive balun leaves the aux stages more to add in principle, so the search covered the same stack with new sizes and two other stack elements.
All runs below are scratch runs of `signoff sim ... --schematic` at tt on the first geometry of this round (secondary rings 2 um apart, crossings not yet counted), unless a line names another run.

## Ideal injection
A noiseless, unloading transconductor from `rf_in` into sec_n, in place of the CS stage, added 1.1, 2.2 and 3.5 dB at 2, 4 and 6 mS, within 11 degrees of the transformer's part.
It also pulls the match, because the aux path feeds back to `rf_in` through the transformer: S11 went from -28 dB to -16.8, -10.9 and -6.6 dB.
A noiseless follower-like source into the tap added only 0.25, 0.50 and 1.03 dB at 2, 4 and 8 mS.

## Same stack, new sizes
A sweep of 216 sizings: CS width 60, 120 and 180 um, CS density about 3, 4.3 and 6 uA/um (replica width 10, 7 and 5 um), C4 6, 10, 15 and 20 um, R1 of 2, 3 and 4 um length (0.9 to 1.7 kohm), C3 10.2 and 15 um.
- With the NF cost within 0.7 dB, the most aux gain was 0.86 dB (CS 180 um, C4 6 um, R1 4 um), with the aux part 13 to 22 degrees off.
- 2.0 to 2.07 dB came only with 3.0 to 3.6 dB of NF cost and S11 near -10 dB.
- The best trade over the corners (CS 180 um at the present density, R1 unchanged) gave 0.66 to 0.81 dB and phases from -20 to +41 degrees at the CS injection, with 0.06 to 0.21 dB of NF cost; its CS drain sits at 0.22 V at ss, -40 C, 1.62 V.

## Other stack elements
- A pfet_01v8 current source in place of R1, its gate held to its source by a MIM and biased as a diode through 50 kohm of poly. The PMOS needs about 1 V of source-gate voltage, so the stack collapsed to 30 uA with the CS drain at 6 mV at tt (operating point of the balun deck).
- An nfet_01v8_lvt in place of R1 with the same bootstrapped gate (W 40 and 100 um, L 0.15 and 0.35 um). The body effect leaves it a low impedance: at most 1.06 dB, with the aux parts 31 to 86 degrees off and 0.44 to 3.8 dB of NF cost.

## Kept
No sizing or element meets 2 dB at tt and 1.5 dB at every corner within the 0.7 dB NF cost, and none holds the phase within 15 degrees over the corners.
The aux stages keep their sizes (CD lvt W = 180 um, R1 1.3 kohm, CS W = 120 um at about 0.42 mA, C3 10.2 um, C4 6 um), which leaves the drawn core unchanged there.
On the final geometry, with Cex at 9.5 um, and on the extracted core (CI run of c2092e8) they add 0.29 (ss_hot) to 0.51 dB (ff_hot), 0.48 dB at tt, arrive 14 to 64 degrees from the transformer's part and cost 0.03 to 0.21 dB of NF.

The limit is the noise of the aux path itself. Its input-referred noise is that of the CS at `rf_in`, where the signal is half the source voltage, so each dB of aux gain costs noise figure roughly in proportion to the share of the output signal that the aux stages carry. The phase spread follows C4's lead and the stack current, which move with the MIM, poly and MOS corners.
