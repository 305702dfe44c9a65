# Wake-up with the LO running

The specification's wake-up rows are judged on `benches/wakeup.sp`, where the LO is static with `lo_ip` held on.
In use the LO runs during the wake-up, and two things change at the TIA:

- The switched mixer places a conductance G between the TIA inputs, 2.68 mS at tt (`running` bench, CI run of 7a8fd6d).
  The OTA's input offset then reaches the output with a gain of 1 + 2·Rf·G, about 14 with Rf = 2.5 kohm, where
  the LO-static wake-up sees it with a gain of 1.
- LO leakage mixes with itself and adds a DC current at the TIA inputs.

The search has to cancel both within the trim range, about ±95 mV at tt (the specification asks for at least
±80 mV). The `running` bench's `offset_running_3sigma` row puts the offset that the search must cancel at -61.4 to
+59.3 mV at 3 sigma at worst (ss_hot, CI run of 7a8fd6d). This record runs the whole transistor wake-up with the LO
running at tt and ss_hot, outside CI, and sets it beside the LO-static bench on the same samples. The
specification's rows stay on the LO-static bench.

## Bench

`sweeps/wakeup_lo.sp` is the channel of `benches/wakeup.sp` with the logic acting through `d_cosim` in the same way,
and these differences:

- The LO is `lo_running` from `benches/sources.spice`: four 25% phases at 2.44 GHz with 30 ps edges, from 50 ohm.
- The zero injection source of `benches/wakeup.sp` is left out.
- The step limit is 10 ps, a third of an LO edge, and the print step is an eighth of an LO period. The run ends at
  5.5 us, 0.76 us after `ready` rises.
- The running LO leaves a ripple on the output and on the RF supply current, so every figure is read on averages
  over whole LO periods. The offset before trim is the average over the one LO period that ends 5 ns before the first
  strobe, the instant at which `benches/wakeup.sp` reads it. The offset after trim is the average over the last ten
  LO periods. The settling bands of `benches/wakeup.sp` (1% of the RF supply current, 1 mV at the output) are
  applied to the LO-period averages.
- Only the nodes that these figures need are saved, and no waveform is written.

The deck places the channel's instances under the same names and in the same order as `benches/wakeup.sp`. We
compared the run decks that signoff wrote for the two benches at the same corner and sample: their cells' netlists
are the same and so is the seed, and the decks differ only in the LO subcircuit (sources and resistors, with no
mismatch), the zero injection source, one parameter line and the path of the logic's copy. A sample therefore draws
the same mismatch in both, and the rows of the table below that share a corner and a sample are the same circuit with
the LO static and running.

signoff sim takes no single sample: `--samples 2` runs samples 1 and 2, and both are listed. `make wakeup-lo` runs
the commands below and `scripts/long_run_record.py` writes the table from their logs. A search that ends at code 0
or 63 has run out of trim range.

## Results

<!-- begin of the record written by scripts/long_run_record.py -->
Written by `scripts/long_run_record.py` from the runs of commit 4dfa96b, 2026-12-22, simulated on the drawn core's extraction (rf_core, capacitance only) and every other cell's schematic. The commands were:

```
signoff sim signoff/rx_channel.toml wakeup --corner tt,ss_hot --samples 2 -j 1 --out build/wakeup_lo/static
signoff sim sweeps/rx_channel_sweeps.toml wakeup_lo --corner tt,ss_hot -j 2 --out build/wakeup_lo/nominal
signoff sim sweeps/rx_channel_sweeps.toml wakeup_lo --corner tt --samples 2 -j 2 --out build/wakeup_lo/samples_tt
signoff sim sweeps/rx_channel_sweeps.toml wakeup_lo --corner ss_hot --samples 2 -j 2 --out build/wakeup_lo/samples_ss_hot
```

signoff sim exited with status 0 (every run finished and every row held).

| corner | sample | LO | offset before trim (mV) | final code | offset after trim (mV) | wake-up time (us) | search inside the range | output ripple (mV peak to peak) |
|---|---|---|---|---|---|---|---|---|
| tt | nominal | static | -0.01 | 32 | +1.52 | 4.538 | yes |  |
| tt | nominal | running | -0.20 | 32 | +1.29 | 4.538 | yes | 0.08 |
| tt | sample 1 | static | -0.03 | 32 | +1.47 | 4.538 | yes |  |
| tt | sample 1 | running | -10.17 | 35 | +0.00 | 4.538 | yes | 0.10 |
| tt | sample 2 | static | +1.14 | 31 | -0.58 | 4.538 | yes |  |
| tt | sample 2 | running | +17.51 | 26 | +0.72 | 4.538 | yes | 0.13 |
| ss_hot | nominal | static | -0.02 | 32 | +1.51 | 4.538 | yes |  |
| ss_hot | nominal | running | -0.16 | 32 | +1.32 | 4.538 | yes | 0.06 |
| ss_hot | sample 1 | static | -0.12 | 32 | +1.39 | 4.538 | yes |  |
| ss_hot | sample 1 | running | -10.01 | 35 | +0.30 | 4.538 | yes | 0.09 |
| ss_hot | sample 2 | static | +1.13 | 31 | -0.57 | 4.538 | yes |  |
| ss_hot | sample 2 | running | +16.63 | 26 | -0.26 | 4.538 | yes | 0.10 |
<!-- end of the record written by scripts/long_run_record.py -->

## What the runs show

- Every LO-running search ended inside the trim range and left at most 1.32 mV, against 1.52 mV with the LO static. The wake-up time is 4.538 us in every run, since the sequence is clocked.
- The same samples read -10.2 and +17.5 mV before trim with the LO running at tt, against -0.03 and +1.14 mV with it static, so the running mixer multiplies their offsets many times over. The OTA's offset is a part of the static figure only, beside the DAC's, so the ratio of the two columns is not the OTA offset's gain of about 14 that the `running` bench measures.
- On the nominal sample self-mixing moves the offset before trim by -0.20 mV at tt and -0.16 mV at ss_hot, as the `running` bench's `selfmix_offset` row reads.
- The output ripple at the LO rate is at most 0.13 mV peak to peak after averaging over whole LO periods, well below the comparator's resolution.

Each LO-running run took about 140 minutes of one core. The first attempt (commit 7d8e265) was stopped by the bench's former 90-minute limit, which is now 180 minutes. Six such runs went side by side here, so the figures above come from one pass of about 2.6 hours.
