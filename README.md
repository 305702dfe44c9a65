# alert-balun: 2.4 GHz zero-IF receive channel on SKY130

alert-balun is the I-path receive channel of an IEEE 802.15.4 sensor-node radio, designed on SKY130 for a single 1.8 V supply (1.62 to 1.98 V, -40 to 85 C).
A single-ended 50-ohm input is split by a hybrid balun, amplified by a differential cascode LNA, down-converted by a 25% passive current-mode mixer and turned into a differential baseband voltage by an active-RC TIA.
On every wake-up a 6-bit current DAC, a clocked comparator and a small SystemVerilog SAR controller cancel the baseband offset, and the channel is ready within 5 us.

```
              transformer (model)          lna_load (model)
 rf_in ──┬──── primary ══ secondary ──┬── lna ──┬── mixer (I and Q quads) ──┬── tia ──┬── bb_p, bb_n
         │                  ║ ct      │         │    lo_ip lo_in lo_qp lo_qn  │   ↑     │
         └── balun_aux ─────╨─────────┘         │                  q_term ───┘  dac    comparator
             (CD and CS on one current)         lna_deg (model)                 ↑      │
                                                                                cal_ctrl (SystemVerilog)
 iref ── bias ── every block                                           cal_clk, wake → ready
```

## Results

Every figure below comes from `signoff run signoff/rx_channel.toml` on commit 75ef79c, simulated on the schematic (no layout is extracted yet, and no figure comes from the model). The worst value is taken over the corners tt, ss_cold, ss_hot and ff_hot, and over ten mismatch samples where the row has them.

| row | limit | worst | where | status |
|---|---|---|---|---|
| conversion gain, tt (`function_tt`) | at least 25 dB | 36.6 dB | tt | met |
| conversion gain | at least 25 dB | 34.8 dB | ss_hot | met |
| S11, 2.405 to 2.480 GHz | at most -8 dB | -11.0 dB | ff_hot | met |
| noise figure, balun and LNA | at most 6 dB | 5.51 dB | ss_hot | met |
| balun gain imbalance | at most 1.5 dB | 0.14 dB | ss_cold | met |
| balun phase imbalance | at most 12 deg | 0.86 deg | ss_cold | met |
| wake-up time, logic acting | at most 5 us | 4.54 us | every corner | met |
| offset after trim, 40 samples | at most 15 mV | 11.7 mV | ff_hot, sample 4 | met |
| offset after trim, ±30 and ±70 mV injected | at most 15 mV | 1.04 mV | tt | met |
| half-unit step at mid-scale | -1 to -2 mV | -1.48 to -1.56 mV | every corner | met |
| offset after trim, injected, no mismatch | at most 2 mV | 1.04 mV | tt | met |
| offset before trim (LO static) | reported | -1.4 to +1.6 mV | | stretch |
| trim range above mid-scale | at least 80 mV | 88.3 mV | ss_cold, sample 1 | met |
| trim range below mid-scale | at least 80 mV | 90.9 mV | ss_cold, sample 1 | met |
| comparator offset, sigma of 30 samples | at most 4 mV | 2.41 mV | tt | met |
| receive power, LO drive excluded | at most 17 mW | 8.24 mW | tt | met |
| power-down current at 85 C | at most 2 uA | 1.18 uA | ff_hot | stretch, met |
| TIA differential phase margin | at least 45 deg | 65.7 deg | ff_hot, 85 C | met |
| CMFB phase margin | at least 45 deg | 68.3 deg | ff_hot, 85 C | met |
| bias start-up from power-down | at most 1.5 us | 0.53 us | ss_hot | met |
| RF current settled before `ready` | at least 0 us | 0.10 us | ss_cold | met |
| TIA released after starting at VDD | 0 | 0 | every corner | met |
| model agreement, self-mixing, IIP3, logic bench, reset test, flow | | | | not built yet |

`signoff run` ends `SIGNOFF OPEN`: the open items are the model, logic and flow rows, which are not built yet and are listed in `signoff/pending` with the other parts still to come (the drawn core, the planted faults, the crossing runs, the operating-point table) and the one review fix that is not met (the aux injection phase).

## Getting started

The project needs the tools of this machine image: ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, xschem, Magic, KLayout, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command.
`signoff` judges every row of the specification against the benches; only a run that ends in `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

```
make            # netlists the cells, builds the logic and runs the main job: conversion gain at tt
make test       # what CI runs: the build, signoff run on every configuration, and the pending list
```

`make sim BENCH=noise CORNER=ss_hot` runs one bench at one corner.
`.ci/run` installs what is missing and calls `make test`; on this 8-core machine `make test` took 846 s (about 14 minutes), and the whole `.ci/run` about 14 minutes on a fresh clone.

The datasheet is `doc/datasheet.md`; `make plots` redraws its wake-up figure and `make layout-png` the picture of the drawn RF core (`doc/img/rf_core.png`).

## Layout of the tree

| path | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics: `balun_aux`, `lna`, `mixer`, `q_term`, `ota`, `dac`, `comparator`, `bias` |
| `spice/` | written upper levels (`tia.spice`, `rx_channel.spice`, `rf_core.spice`) and the lumped transformer and inductor models |
| `layout/` | `rf_core.tcl`, the Magic script that draws the RF core (aux stages, LNA, mixer quads) into `build/layout/` |
| `rtl/` | `cal_ctrl.sv`, the wake-up sequencer and SAR controller |
| `benches/` | one ngspice deck per bench, each printing `name = value` |
| `signoff/` | `rx_channel.toml`, the locked limits, `rf_core.toml` for the drawn core, and the pending list |
| `tests/faults/` | planted faults, applied by `signoff` to a copy of the project |
| `doc/` | datasheet, design review table and design notes |

## Interfaces

| port | direction | function |
|---|---|---|
| `rf_in` | in | 50-ohm RF input |
| `lo_ip`, `lo_in`, `lo_qp`, `lo_qn` | in | four 25% LO phases, 0 to VDD |
| `iref` | in | 10 uA reference current (1.2 V across a poly resistor) |
| `bias_en`, `lna_en`, `comp_en` | in | enables from `cal_ctrl` |
| `code5` to `code0`, `half` | in | offset DAC code (higher code raises `bb_p - bb_n`) and the half-LSB search unit |
| `strobe` | in | comparator strobe |
| `comp` | out | 1 when `bb_p` is above `bb_n` |
| `bb_p`, `bb_n` | out | differential baseband output, 0.25 V common mode |
| `vdd`, `vss` | supply | 1.8 V |

The wake-up sequence runs from `cal_clk` at 10.24 MHz: 16 start-up cycles, a search of 4 + 5 + 5 + 4 + 4 + 4 cycles (MSB first, a bit kept while the comparator reads the output below zero) and 4 finish cycles, 46 cycles or 4.49 us in all.
