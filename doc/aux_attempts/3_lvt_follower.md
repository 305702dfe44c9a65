# Aux stages, attempt 3: LVT follower and a near-weak-inversion CS

The first cut's stack with an nfet_01v8_lvt follower, whose lower Vgs leaves room for a 1.3 kohm R1 at ss, -40 C, 1.62 V, an unsplit R1, the CS near weak inversion at 0.42 mA, and a 115 fF C4 whose lead puts the CS current in phase with the transformer's part at sec_n.
Searched at tt alone and then over tt and ss_hot together, on the schematic, with the transformer model of that time; the design kept this sizing.

## Result
- Optimum at tt alone: +1.66 dB within 3 degrees for 0.47 dB of noise figure, but -25 to -37 degrees at the ss corners.
- Kept sizing (`signoff sim ... --schematic` on commit 1a1a82a): +0.98 dB, 0.0 and -2.8 degrees, 0.28 dB of NF cost at tt; +0.72 to +1.00 dB and -37 to +23 degrees over the corners.
- On the extracted core (CI run of f9d0a77): +0.58 to +0.82 dB and 13 to 55 degrees over the corners.
- A sweep of 48 sizings of the same structure (aux current 1.5 to 3 times, C3 and C4 over 4:1, review R18) met no gain target, spread the phase by 66 degrees or more over five corners, and reached 1.97 dB at tt only with 0.99 dB of NF cost and S11 -7.15 dB at ss_hot.

What limits the gain is the stack element: with a noiseless ideal current source as the CS load (scratch run, tt) the same CS reached +2.5 dB within 10 degrees for 0.5 dB of NF cost. The phase spread follows C4's lead, which moves with the MIM and poly corners, and the stack current, which DIBL sets more than the reference (review R19).
