# Aux stages, attempt 1: split stack resistor

The first cut's stack (CD on top, poly stack resistor R1, CS below) with R1 split in two and its middle decoupled to ground, so that the CS drain would see less of the follower's source.
Each sizing was retuned (Cex, Ls, centre-tap decoupling) by a scripted search at tt and checked at the other corners, on the schematic, with the transformer model of that time (coupling 0.8 per half, Q = 8 on each half's self-inductance).

## Result
- +0.4 to +0.75 dB of aux gain at 0.4 mA, against 2 dB at tt and 1.5 dB at every corner.
- The CS drain swings with sec_n, about 1.85 times `rf_in`, so R1 and the drain capacitance took about two thirds of the CS current.
- The split turned the CS part by about 40 degrees, so the phase row was missed as well.

Not kept. The runs were scratch runs on the schematic before commit 1a1a82a; doc/design_notes.md (RF front end, second round) has the analysis.
