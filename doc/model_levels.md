# Model against transistors at three input levels

The model is held to the transistors on conversion gain at 1 mV available, a small signal. Here we compare the two at three available amplitudes at tt, from a small signal to near the TIA's 1 dB compression point (about -32 dBm at tt in the model).

The two sides do not read the same node:

- The gain bench (`benches/gain.sp`, param `vavail`) puts the tone at the LO frequency, averages the circulating current between the mixer and the TIA inputs over the last 100 of 300 LO periods, and multiplies it by Z_T at 1 MHz from an `.ac` run. It sees the LNA's and the mixer's compression, and the TIA only through its input node. The TIA output itself is never read.
- The model's figure by the same definition is the TIA input current at 1 MHz from the LO (`i_tia`), read by DFT after the output has settled, times the model's one-pole Z_T at 1 MHz. Its input current does not depend on the TIA output, so it holds the LNA's compression alone.
- Beside it, the model's output-referred gain is the tone at `bb_out` after the fitted TIA transfer, which holds the TIA's limit.

`make model-levels` runs the model bench at tt, for the model's parameters, and the gain bench at the same amplitudes, then runs the model's gain run at each amplitude (`+gain +tone_v=V`). `scripts/model_levels.py` writes the table below.

<!-- begin of the table written by scripts/model_levels.py from a make model-levels run -->
<!-- end of the table written by scripts/model_levels.py -->
