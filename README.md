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

RESULTS_TABLE

## Getting started

The project needs the tools of this machine image: ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, xschem, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command.
`signoff` judges every row of the specification against the benches; only a run that ends in `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

```
make            # netlists the cells, builds the logic and runs the main job: conversion gain at tt
make test       # what CI runs: the build, signoff run on every configuration, and the pending list
```

`make sim BENCH=noise CORNER=ss_hot` runs one bench at one corner.
`.ci/run` installs what is missing and calls `make test`; CI_TIME_NOTE

## Layout of the tree

| path | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics: `balun_aux`, `lna`, `mixer`, `q_term`, `ota`, `dac`, `comparator`, `bias` |
| `spice/` | written upper levels (`tia.spice`, `rx_channel.spice`) and the lumped transformer and inductor models |
| `rtl/` | `cal_ctrl.sv`, the wake-up sequencer and SAR controller |
| `benches/` | one ngspice deck per bench, each printing `name = value` |
| `signoff/` | `rx_channel.toml`, the locked limits and the pending list |
| `doc/` | design review table and design notes |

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
