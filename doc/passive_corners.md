# Passive models at the kit's capacitance extremes

The transformer, LNA load and degeneration models take their capacitances from the kit's typical layer figures. `make passive-corners` writes them again with the kit's minimum and maximum corner figures (Magic's lc and hc styles, listed as variants in spice/passives.toml), keeps the typical resistances, and runs the front-end benches on each at the sign-off corners, in a copy of the tree. The kit's typical sidewall figures lie above both corners' at these gaps, so the typical models are not bracketed.

With the low figures the secondary's port Q rises from 8 to 9.74 and its self-resonance moves up; with the high figures the port Q falls to 6.77.

| run | |
|---|---|
| commit | 4046350 |
| command | `make passive-corners`, which runs `signoff sim signoff/rx_channel.toml s11 noise balun --corner tt,ss_cold,ss_hot,ff_hot -j 3` in build/passive_corners/low_cap and build/passive_corners/high_cap |
| netlist | extracted layout (capacitance only) of rf_core; schematics of bias and q_term |

| passives | corner | S11, worst in band | NF | RF current a side | balun imbalance | aux gain and phase |
|---|---|---|---|---|---|---|
| low | tt | -11.50 dB | 3.67 dB | 59.0 mS | 0.010 dB, 0.35 deg | 0.70 dB, 12.2 deg |
| low | ss_cold | -13.50 dB | 3.05 dB | 57.7 mS | 0.004 dB, 0.33 deg | 0.63 dB, 29.1 deg |
| low | ss_hot | -15.83 dB | 4.40 dB | 46.5 mS | 0.009 dB, 0.34 deg | 0.59 dB, 40.8 deg |
| low | ff_hot | -9.92 dB | 4.08 dB | 57.8 mS | 0.021 dB, 0.39 deg | 0.67 dB, 30.9 deg |
| high | tt | -11.24 dB | 4.11 dB | 53.5 mS | 0.000 dB, 0.48 deg | 0.29 dB, 50.2 deg |
| high | ss_cold | -10.29 dB | 3.53 dB | 51.5 mS | 0.014 dB, 0.48 deg | 0.18 dB, 69.2 deg |
| high | ss_hot | -9.11 dB | 5.12 dB | 40.5 mS | 0.019 dB, 0.48 deg | 0.09 dB, 81.0 deg |
| high | ff_hot | -12.30 dB | 4.42 dB | 53.9 mS | 0.012 dB, 0.51 deg | 0.34 dB, 31.3 deg |

Every row of the specification that these benches judge holds at both extremes: S11 at most -8 dB, NF at most 6 dB, imbalance within 1.5 dB and 12 degrees. The aux rows miss here as they do at typical (doc/aux_attempts/). With Cex at 8.5 um the low figures gave -7.80 dB at ff_hot, which is why Cex is 9.5 um (doc/design_notes.md, RF front end, third round).
