# Model against transistors at three input levels

The model is held to the transistors on conversion gain at 1 mV available, a small signal. Here we compare the two at three available amplitudes at tt, from a small signal to near the TIA's 1 dB compression point (about -32 dBm at tt in the model).

The two sides do not read the same node:

- The gain bench (`benches/gain.sp`, param `vavail`) puts the tone at the LO frequency, averages the circulating current between the mixer and the TIA inputs over the last 100 of 300 LO periods, and multiplies it by Z_T at 1 MHz from an `.ac` run. It sees the LNA's and the mixer's compression, and the TIA only through its input node. The TIA output itself is never read.
- The model's figure by the same definition is the TIA input current at 1 MHz from the LO (`i_tia`), read by DFT after the output has settled, times the model's one-pole Z_T at 1 MHz. Its input current does not depend on the TIA output, so it holds the LNA's compression alone.
- Beside it, the model's output-referred gain is the tone at `bb_out` after the fitted TIA transfer, which holds the TIA's limit. The model's gain run holds the DAC at mid-scale, as the gain bench does, so its output carries the offset before trim.

`make model-levels` runs the model bench at tt, for the model's parameters, and the gain bench at the same amplitudes, then runs the model's gain run at each amplitude (`+gain +tone_v=V`). `scripts/model_levels.py` writes the table below.

<!-- begin of the table written by scripts/model_levels.py from a make model-levels run -->
Run of `signoff sim signoff/rx_channel.toml gain --corner tt --at vavail=1m,5m,8m -j 2 --out build/model_levels/gain` and of the model bench at tt on commit 0d5db79, 2026-12-22. The runs exited with status 0 (every run finished and every row held).

| available amplitude | input | transistors, current times Z_T | model, current times Z_T | model less transistors | model at bb_out |
|---|---|---|---|---|---|
| 1mV | -50.0 dBm | 37.93 dB | 38.29 dB | +0.36 dB | 38.29 dB |
| 5mV | -36.0 dBm | 37.74 dB | 38.29 dB | +0.55 dB | 38.25 dB |
| 8mV | -31.9 dBm | 36.94 dB | 38.29 dB | +1.35 dB | 36.81 dB |
<!-- end of the table written by scripts/model_levels.py -->

## What the runs show

- At 1 mV the two sides agree as in CI, the model 0.36 dB high.
- At 5 mV (-36 dBm, 1.4 dB below the model's largest input at tt) the transistors lose 0.19 dB of current. The model's current loses nothing, and its output 0.04 dB.
- At 8 mV (-31.9 dBm, just past the model's 1 dB point of -32.4 dBm) the transistors lose 1.0 dB of current, and the model reads 1.35 dB high by the gain bench's definition. The LNA does not explain the loss, since its fitted third-order term gives about 0.003 dB of compression there.
- The loss reaches the current through the TIA's input node. A copy of the 8 mV deck that stops after the first tone run and saves the TIA inputs, run by hand at tt (the gain deck of 0d5db79, unchanged from 44ddebc), has the output at 0.444 V differential at 123 ns, inside the fitted knee. The mean voltage across the TIA inputs over the read window is 24.1 mV there, against 2.32 mV at 1 mV in the same copy (18.6 mV scaled to 8 mV). Once the OTA runs short of loop gain its inputs are no longer a virtual ground, and the running mixer's shunt takes more of the current.
- The model has no such path, because its input current does not depend on the TIA output. Its output-referred gain at 8 mV (36.81 dB) lands near the transistors' figure, but it measures a settled 1 MHz tone at `bb_out`, while the gain bench reads a current 1.5 time constants after the tone starts.

The model therefore holds to the gain bench within 1 dB at 1 and 5 mV and reads 1.35 dB high at 8 mV, above its own `max_input`. Its figures beyond `max_input` describe the TIA output only.
