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
Written by `scripts/long_run_record.py` from the runs of commit 7d8e265, 2026-12-22, simulated on the drawn core's extraction (rf_core, capacitance only) and every other cell's schematic. The commands were:

```
signoff sim signoff/rx_channel.toml wakeup --corner tt,ss_hot --samples 2 -j 1 --out build/wakeup_lo/static
signoff sim sweeps/rx_channel_sweeps.toml wakeup_lo --corner tt,ss_hot -j 2 --out build/wakeup_lo/nominal
signoff sim sweeps/rx_channel_sweeps.toml wakeup_lo --corner ss_hot --samples 2 -j 1 --out build/wakeup_lo/samples_ss_hot
signoff sim sweeps/rx_channel_sweeps.toml wakeup_lo --corner tt --samples 2 -j 2 --out build/wakeup_lo/samples_tt
```

Some of these commands had not ended when this record was written.

6 of the runs gave no figure, and their rows below say why.

| corner | sample | LO | offset before trim (mV) | final code | offset after trim (mV) | wake-up time (us) | search inside the range | output ripple (mV peak to peak) |
|---|---|---|---|---|---|---|---|---|
| tt | nominal | static | -0.01 | 32 | +1.52 | 4.538 | yes |  |
| tt | nominal | running | no figure: build/wakeup_lo/nominal/spec/wakeup_lo/tt/run.log prints offset_pre_mv 0 times, not once | | | | | |
| tt | sample 1 | static | -0.03 | 32 | +1.47 | 4.538 | yes |  |
| tt | sample 1 | running | no figure: build/wakeup_lo/samples_tt/spec/wakeup_lo/tt_sample_1/run.log prints offset_pre_mv 0 times, not once | | | | | |
| tt | sample 2 | static | +1.14 | 31 | -0.58 | 4.538 | yes |  |
| tt | sample 2 | running | no figure: build/wakeup_lo/samples_tt/spec/wakeup_lo/tt_sample_2/run.log prints offset_pre_mv 0 times, not once | | | | | |
| ss_hot | nominal | static | -0.02 | 32 | +1.51 | 4.538 | yes |  |
| ss_hot | nominal | running | no figure: build/wakeup_lo/nominal/spec/wakeup_lo/ss_hot/run.log prints offset_pre_mv 0 times, not once | | | | | |
| ss_hot | sample 1 | static | -0.12 | 32 | +1.39 | 4.538 | yes |  |
| ss_hot | sample 1 | running | no figure: build/wakeup_lo/samples_ss_hot/spec/wakeup_lo/ss_hot_sample_1/run.log prints offset_pre_mv 0 times, not once | | | | | |
| ss_hot | sample 2 | static | +1.13 | 31 | -0.57 | 4.538 | yes |  |
| ss_hot | sample 2 | running | no figure: build/wakeup_lo/samples_ss_hot/spec/wakeup_lo/ss_hot_sample_2/run.log prints offset_pre_mv 0 times, not once | | | | | |
<!-- end of the record written by scripts/long_run_record.py -->

## Status

No LO-running wake-up has finished yet, so this record holds no LO-running figure and answers none of the
questions above.

- The first nominal runs at tt and ss_hot (commit 7d8e265, bench limit 90 minutes) were stopped by signoff after 90
  minutes of one core each, before the transient ended. A run needs more than that, so the bench's limit is now
  180 minutes.
- The ss_hot samples of that commit would have met the same limit. They were stopped after 67 minutes, and their
  rows above say so.
- The nominal runs at tt and ss_hot and sample 1 at tt were started again with the 180-minute limit, into
  `build/wakeup_lo/nominal` and `build/wakeup_lo/samples_tt`. Sample 2 at tt was stopped to free a core.
- Sample 1 at ss_hot has not been run to its end.

The LO-static rows are complete. They come from the specification's own configuration, and every search ended inside
the trim range with an offset after trim of at most 1.52 mV.
