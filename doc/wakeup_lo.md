# Wake-up with the LO running

The specification's wake-up rows are judged on `benches/wakeup.sp`, where the LO is static with `lo_ip` held on.
In use the LO runs during the wake-up, and two things change at the TIA:

- The switched mixer places a conductance G between the TIA inputs, 2.69 mS at tt (`model/blocks/lo_running.sp`).
  The OTA's input offset then reaches the output with a gain of 1 + 2·Rf·G, about 14 with Rf = 2.5 kohm, where
  the LO-static wake-up sees it with a gain of 1.
- LO leakage mixes with itself and adds a DC current at the TIA inputs.

The search has to cancel both within the trim range, about ±95 mV at tt (the specification asks for at least
±80 mV). The offset budget gives 40 mV at 3 sigma from the OTA with the LO running, with self-mixing and the
comparator on top, all within the worst corner's range. This record runs the whole transistor wake-up with the LO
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
<!-- end of the record written by scripts/long_run_record.py -->
