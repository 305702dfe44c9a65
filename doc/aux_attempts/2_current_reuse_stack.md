# Aux stages, attempt 2: current-reuse stack

A PMOS common-source device on top, an NMOS follower below it with its drain on the CS output, and an NMOS sink at the bottom, so that both devices drive the output on one current.
Retuned (Cex, Ls, centre-tap decoupling) by a scripted search at tt and checked at the other corners, on the schematic, with the transformer model of that time.

## Result
- +1.2 dB of aux gain for 0.45 dB of noise figure at best, against 2 dB at tt and 1.5 dB at every corner.
- With a short sink the noise figure rose by 2.3 dB: the sink's noise reaches the output through the follower.

Not kept. The runs were scratch runs on the schematic before commit 1a1a82a; doc/design_notes.md (RF front end, second round) has the analysis.
