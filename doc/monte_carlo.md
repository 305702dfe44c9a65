# Monte Carlo runs

The search leaves the output at the comparator's input-referred offset in the channel, give or take the rounding of
the search (half an LSB, about 1.55 mV) and the residue still unsettled at each strobe. The offsets of the TIA and
the DAC before trim are cancelled by the search, and they return only through the LSB, the half unit and the
settling. The design aims at a 3-sigma offset after trim (abs(mean) + 3 sigma) of at most 10 mV, and the
specification's limit is 15 mV on every sample.

## Offset after trim over 50 samples

`make mc` runs the wake-up bench with 50 mismatch samples at tt and at ss_hot, outside CI, and
`scripts/mc_summary.py` writes the table below from the run's logs. Sigma is the sample standard deviation, and the
lowest and highest values are signed.

<!-- begin of the table written by scripts/mc_summary.py from a make mc run -->
Run of `signoff sim signoff/rx_channel.toml wakeup --corner tt,ss_hot --samples 50 -j 3 --out build/mc` on commit 1b4d860, 2026-12-22, simulated on the drawn core's extraction and every other cell's schematic.
signoff sim exited with status 0 (every run finished and every row held).
Offsets after trim are in mV.

| corner | samples | mean | sigma | lowest | highest | worst magnitude | mean magnitude | abs(mean) + 3 sigma |
|---|---|---|---|---|---|---|---|---|
| tt | 50 | +0.08 | 1.24 | -2.45 | +2.95 | 2.95 (sample 43, +2.95) | 1.01 | 3.80 |
| ss_hot | 50 | +0.16 | 1.21 | -2.34 | +2.96 | 2.96 (sample 43, +2.96) | 0.99 | 3.78 |
<!-- end of the table written by scripts/mc_summary.py -->

Both corners stay inside the design's 10 mV aim at about 3.8 mV, and the worst of the 100 samples is 2.96 mV against
the specification's 15 mV. Sample 43 is the worst at both corners, because a sample keeps its draw from corner to
corner. The run before the core was drawn (commit b9ff801, schematic alone) gave 1.61 and 1.62 mV of sigma and
3.33 mV at worst; the drawn core's extraction changes the draws that reach the comparator, since ngspice hands out
mismatch in netlist order. The histogram is `doc/img/offset_hist.png`, drawn by `make plots` from this run.

## Comparator offset in the channel

signoff gives mismatch sample N the seed N, and ngspice draws each device's threshold shift in netlist order. A
sample's comparator is therefore a different draw in each deck, because the wake-up deck places the bias cell, the
RF section, the OTA and the DAC ahead of it. Sample 4 shows it: its preamp pair differs by +0.37 mV on the
comparator bench of 6e0750c and by +6.18 mV in the wake-up deck (`delvto` read from both decks at tt).

We separated the comparator's part with a scratch deck that keeps the wake-up deck's device order, so each sample
draws what the wake-up bench draws (the comparator's `delvto` agree). The code was forced to mid-scale with the
half unit, opposite currents into the TIA inputs swept `bb_p - bb_n` by 0.3 mV per strobe, and the strobe came
every clock with 0.2 ns edges. The comparator read either the TIA output (in the channel) or a 200-ohm ramp with
the TIA idle (isolated). All runs are on the schematic at tt, with samples 1 to 10 of the CI run.

| sample | before: in the channel | before: isolated | before: after trim | after: in the channel | after: after trim |
|---|---|---|---|---|---|
| 1 | -0.99 | -0.72 | -0.71 | -0.39 | -0.71 |
| 2 | -2.59 | -2.23 | -2.08 | -1.40 | -2.08 |
| 3 | +1.11 | +1.07 | +1.54 | +0.81 | +1.54 |
| 4 | +8.47 | +8.28 | +8.63 | +3.41 | +2.63 |
| 5 | -3.28 | -3.43 | -3.18 | -1.50 | -0.15 |
| 6 | -3.79 | -3.73 | -4.41 | -1.99 | -1.24 |
| 7 | +1.45 | +1.40 | +1.87 | +0.26 | -1.42 |
| 8 | -2.27 | -2.52 | -2.97 | -1.37 | -2.97 |
| 9 | -3.65 | -3.73 | -4.53 | -1.85 | -1.54 |
| 10 | -4.28 | -4.63 | -4.00 | -1.89 | -0.93 |
| sigma | 3.87 | | 4.09 | 1.70 | 1.67 |

All figures are in mV. "Before" is the comparator of 6e0750c and "after" that of b9ff801. The after-trim figures
come from `signoff sim signoff/rx_channel.toml wakeup --corner tt --samples 10 -j 3`. The scratch deck that
swept the comparator is not kept in the project.

- In the channel and isolated, the same draw agrees within 0.36 mV (0.23 mV sigma), which is about the 0.3 mV
  step of the sweep. The comparator therefore sees no offset from the TIA's source impedance, from its common
  mode (0.225 to 0.253 V against 0.25 V) or from kickback. On sample 4 the kick at the TIA output peaks at 7 uV
  before and 25 uV after the change, and it is gone within half a clock.
- After trim less the comparator's offset in the channel stays within -0.9 to +0.5 mV before and -1.7 to +1.3 mV
  after, which is the rounding of the search. That is where the TIA and the DAC enter. The residue unsettled at the
  strobe is inside this band and was not separated from the rounding.
- The strobe edge does not enter either. With the present comparator and bench, the old bench's strobe (0.5 ns
  edges through 100 ohm) and the bridge's 0.2 ns strobe give the same offset within 1 uV on samples 1 to 10.
- On the isolated sample 4 one decision, 0.7 mV above the threshold, came out reversed. The TIA output did not show
  this.
- The old comparator's offset followed its device shifts closely. A fit over the 30 samples of its bench gives
  1.06 times the preamp pair's shift, -0.15 times the latch input pair's, -0.02 times the PMOS cross pair's and
  -0.014 times the NMOS cross pair's, with 0.5 mV left over. The preamp pair carried 1.7 mV of the 2.41 mV sigma
  and the latch 0.9 mV. Applied to the channel's first 50 draws, the same fit gives 2.5 mV sigma, like the bench.
  The ten draws of CI read 3.9 mV because sample 4's preamp pair is a 2.9-sigma draw.

The fix is in the comparator. The preamp pair grew from 20 to 80 um2, the latch input pair from 2 to 8 um2 and the
cross-coupled pairs from L = 0.15 to 0.3 um at twice the width. Each device keeps its place in the netlist, so each
sample draws the same normalized shifts as before and only their scale changed.

| figure (schematic, tt unless named) | before | after |
|---|---|---|
| comparator bench of 6e0750c (200-ohm source), sigma of 30 samples | 2.41 mV | |
| present comparator bench (TIA source), sigma of 30 samples | 2.00 mV | 1.08 mV |
| comparator in the channel, samples 1 to 10 | 3.87 mV | 1.70 mV |
| offset after trim, samples 1 to 10 | 4.09 mV sigma, 8.63 mV worst | 1.67 mV sigma, 2.97 mV worst |
| offset after trim, samples 1 to 10 at the four corners, worst | 11.7 mV (ff_hot, CI run of 75ef79c) | 2.92 mV (ss_hot) |

The bench figures come from `signoff sim signoff/rx_channel.toml comparator --corner tt --samples 30 -j 3`, with
the comparators of 6e0750c and b9ff801 on the bench of b9ff801. The corner figure after the change comes from
`signoff sim signoff/rx_channel.toml wakeup --corner ss_cold,ss_hot,ff_hot --samples 10 -j 3` together with the tt
run above.
