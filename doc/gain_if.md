# Conversion gain at a 1 MHz IF

The `conversion_gain` row is judged by the specification's method in `benches/gain.sp`: a 2.440 GHz tone phased to
the I switches, the baseband current averaged over 100 LO cycles after 200 cycles of start-up, times the TIA
transimpedance at 1 MHz from `.ac`. The average runs from 82 to 123 ns after the tone starts, about 1.1 to 1.7 TIA
time constants (tau is about 80 ns at tt), where the shunt that the running mixer places across the TIA inputs is
not yet at its steady state. The row keeps that method. This record checks it once, outside CI, against a gain read
where the channel is used: at an IF tone at the TIA output, long after start-up.

## Bench

`sweeps/gain_if.sp` holds the channel of `benches/gain.sp` with the same controls (bias and LNA on, DAC at mid-scale,
half unit off) and the same LO (four 25% phases at 2.44 GHz, 30 ps edges, from 50 ohm).

- The tone is at 2.441 GHz, so the IF is 1 MHz. The source's open-circuit amplitude is 2 mV, twice the 1 mV
  available voltage.
- The transient runs to 1.5 us with the step limit of `benches/gain.sp` (6 ps).
- `bb_p - bb_n` is linearized on a 5 ps grid and its 1 MHz component is taken by a DFT over exactly one IF period,
  0.5 to 1.5 us, which starts more than six time constants after the tone. The LO and its products fall on
  whole numbers of cycles in that window, so they drop out.
- The gain is the 1 MHz output amplitude over the available voltage.
- The same DFT over 0.4 to 1.4 us (five time constants) is printed as a check that the start-up has died out.

The DFT is in the deck's own control block. `tests/test_gain_if_dft.py` runs that block on plain sources (7.5 mV at
1 MHz with DC and an LO-rate ripple, tones at 2 and 3 MHz alone, and a missing output) and checks the amplitude, the
DC and the rejection.

`make gain-if` runs the deck and the `gain` bench at tt on the same commit, and `scripts/long_run_record.py` writes
the table below from their logs.

## Results

<!-- begin of the record written by scripts/long_run_record.py -->
Written by `scripts/long_run_record.py` from the runs of commit 7d8e265, 2026-12-22, simulated on the drawn core's extraction (rf_core, capacitance only) and every other cell's schematic. The commands were:

```
signoff sim sweeps/rx_channel_sweeps.toml gain_if --corner tt --out build/gain_if/if
signoff sim sweeps/rx_channel_sweeps.toml gain --corner tt --out build/gain_if/row
```

signoff sim exited with status 0 (every run finished and every row held).

| figure | value |
|---|---|
| output amplitude at 1 MHz, `bb_p - bb_n` | 87.988 mV |
| gain at the 1 MHz IF, DFT over 0.5 to 1.5 us | 38.89 dB |
| the same over 0.4 to 1.4 us, less the above | +0.091 dB |
| output DC over the window | +0.74 mV |
| conversion_gain by the specification's method (`gain` bench) | 37.93 dB |
| IF reading less the specification's method | +0.96 dB |
<!-- end of the record written by scripts/long_run_record.py -->

## Findings

- At tt the gain read at the 1 MHz IF is 38.89 dB, 0.96 dB above the 37.93 dB that the specification's method gives
  on the same commit. Both come from the drawn core's extraction with every other cell's schematic. The row's figure is therefore not optimistic at tt,
  and the row keeps its method.
- The method's average falls where the running mixer's shunt is not yet at its steady state (about 0.86 of the
  current against 0.80), which was expected to make it read some 0.6 dB high. The IF run shows
  the opposite sign. This run does not separate the cause. One candidate is the transimpedance, which the method
  takes from `.ac` with `lo_ip` held on, not with the LO running.
- The window that starts at five time constants reads 0.09 dB above the one at 0.5 us, so the start-up has not fully
  died out at 0.4 us. If it decays with tau, the residue at 0.5 us is about a quarter of that.
- The run covers tt only. The IF reading was not made at ss_hot, where tau is about 105 ns and a window from 0.6 us
  would be needed.
