# alert-balun: 2.4 GHz zero-IF receive channel on SKY130

alert-balun is the I-path receive channel of an IEEE 802.15.4 sensor-node radio, designed on SKY130 for a single 1.8 V supply (1.62 to 1.98 V, -40 to 85 C).
A single-ended 50-ohm input is split by a hybrid balun, amplified by a differential cascode LNA, down-converted by a 25% passive current-mode mixer and turned into a differential baseband voltage by an active-RC TIA.
On every wake-up a 6-bit current DAC, a clocked comparator and a small SystemVerilog SAR controller cancel the baseband offset, and the channel is ready within 5 us.

```
              transformer (model, tapped)        lna_load (model)
 rf_in ──┬──── primary ══ secondary ──┬──────── lna ──┬── mixer (I and Q quads) ──┬── tia ──┬── bb_p, bb_n
         │         tap ║ ct (9 pF)    │               │    lo_ip lo_in lo_qp lo_qn  │   ↑     │
         └── balun_aux ┴──────────────┘               │                  q_term ───┘  dac    comparator
             (CD into the tap, CS into sec_n)         lna_deg (model)                 ↑      │
         └──────────── rf_core (drawn in Magic) ──────────────────────┘              cal_ctrl (SystemVerilog)
 iref ── bias ── every block                                                 cal_clk, wake → ready
```

## Results

Every figure below comes from the CI run of commit ebd3322 (`.ci/run` on a fresh clone, `signoff run signoff/rx_channel.toml`), and no figure comes from the model.
A row marked "extracted" is simulated with the drawn core (`rf_core`: aux stages, LNA and both mixer quads) from its extracted layout, capacitance only, and every other block as a schematic; a row marked "schematic" comes from a bench that does not place the core.
signoff's own table labels every row "on the schematic"; that label is a tool row in `signoff/pending`.
The worst value is taken over the corners tt, ss_cold, ss_hot and ff_hot, and over ten mismatch samples where the row has them.

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| conversion gain, tt (`function_tt`) | at least 25 dB | 36.2 dB | tt | extracted | met |
| conversion gain | at least 25 dB | 34.9 dB | ss_hot | extracted | met |
| S11, 2.405 to 2.480 GHz | at most -8 dB | -10.4 dB | ff_hot | extracted | met |
| noise figure, balun and LNA | at most 6 dB | 4.55 dB | ss_hot | extracted | met |
| balun gain imbalance | at most 1.5 dB | 0.38 dB | ss_hot | extracted | met |
| balun phase imbalance | at most 12 deg | 0.41 deg | ss_hot | extracted | met |
| wake-up time, logic acting | at most 5 us | 4.54 us | every corner | extracted | met |
| offset after trim, 40 samples | at most 15 mV | 1.82 mV | ss_hot, sample 9 | extracted | met |
| offset after trim, ±30 and ±70 mV injected | at most 15 mV | 1.04 mV | tt | extracted | met |
| half-unit step at mid-scale | -1 to -2 mV | -1.48 to -1.56 mV | every corner | schematic | met |
| offset after trim, injected, no mismatch | at most 2 mV | 1.04 mV | tt | extracted | met |
| offset before trim (LO static) | reported | -3.3 to +1.5 mV | | extracted | stretch |
| trim range above mid-scale | at least 80 mV | 88.9 mV | ss_cold, sample 1 | schematic | met |
| trim range below mid-scale | at least 80 mV | 92.1 mV | ss_cold, sample 1 | schematic | met |
| comparator offset, sigma of 30 samples | at most 4 mV | 0.91 mV | tt | schematic | met |
| receive power, LO drive excluded | at most 17 mW | 7.86 mW | tt | extracted | met |
| power-down current at 85 C | at most 2 uA | 1.28 uA | ff_hot | extracted | stretch, met |
| TIA differential phase margin | at least 45 deg | 65.1 deg | ff_hot, 85 C | extracted | met |
| CMFB phase margin | at least 45 deg | 68.0 deg | ff_hot, 85 C | extracted | met |
| bias start-up from power-down | at most 1.5 us | 0.53 us | ss_hot | schematic | met |
| RF current settled before `ready` | at least 0 us | 0.14 us | ss_cold | extracted | met |
| TIA released after starting at VDD | 0 | 0 | every corner | schematic | met |
| input passive from 0.1 to 10 GHz | at most 0 dB | -0.69 dB | every corner | extracted | met |
| aux gain at tt | at least 2 dB | 0.79 dB | tt | extracted | open |
| aux gain | at least 1.5 dB | 0.58 dB | ss_hot | extracted | open |
| aux phase at the tap and at sec_n | at most 15 deg | 55 deg | ss_hot | extracted | open |
| NF with the aux stages less NF with them open | at most 0.7 dB | -0.03 dB | ss_cold | extracted | met |
| model agreement, self-mixing, IIP3, logic bench, reset test, flow | | | | | not built yet |

`signoff run signoff/rx_channel.toml` ends `SIGNOFF OPEN`. The open items are the model, logic and flow rows, which are not built yet, and the three aux rows, which three recorded attempts and the review of the balun change (doc/design_review.rst, R18) found out of reach for this structure; all are listed in `signoff/pending` with their figures.
`signoff run signoff/rf_core.toml` ends `SIGNOFF PASS`: the drawn core (133.7 by 174.5 um) has no DRC error in KLayout's deck or Magic's, matches its schematic in netgen, carries 1569 fF of extracted wiring, and holds at least 29.7 mS of RF current per side (ss_hot).
Outside CI, `make crossings` met every row of the specification at seven crossings of the ranges on the extracted core (doc/crossings.md), and `make mc` gave 1.6 mV sigma of offset after trim over 50 samples at tt and at ss_hot (doc/monte_carlo.md, schematic).

## Getting started

The project needs the tools of this machine image: ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, xschem, Magic, KLayout, OpenROAD, Yosys and OpenROAD's stock flow (ORFS) under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command.
`signoff` judges every row of the specification against the benches; only a run that ends in `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

```
make            # netlists the cells, draws and extracts the core, builds the logic, runs the main job: conversion gain at tt
make test       # what CI runs: the build, the script tests, signoff run on every configuration, and the pending list
make crossings  # outside CI: each block's shortest bench at seven crossings of the ranges, into doc/crossings.md
make mc         # outside CI: 50 wake-up samples at tt and ss_hot, into doc/monte_carlo.md
make op-table   # the operating points at ss_cold, into doc/op_table_ss_cold.md
make flow       # cal_ctrl through OpenROAD's stock flow on sky130hd, into build/flow, and its route and slack figures
```

`make sim BENCH=noise CORNER=ss_hot` runs one bench at one corner.
`.ci/run` installs what is missing and calls `make test`; on this 8-core machine `make test` took 1673 s (about 28 minutes) on a fresh clone of ebd3322 with HOME empty.

The datasheet is `doc/datasheet.md`; `make plots` redraws its wake-up figure and `make layout-png` the picture of the drawn RF core (`doc/img/rf_core.png`).

## Layout of the tree

| path | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics: `balun_aux`, `lna`, `mixer`, `q_term`, `ota`, `dac`, `comparator`, `bias` |
| `spice/` | written upper levels (`tia.spice`, `rx_channel.spice`, `rf_core.spice`) and the lumped transformer and inductor models |
| `layout/` | `rf_core.tcl`, the Magic script that draws the RF core (aux stages, LNA, mixer quads) into `build/layout/` |
| `rtl/` | `cal_ctrl.sv`, the wake-up sequencer and SAR controller |
| `model/` | `rx_channel_model.sv`, the real-number model of the channel, its testbench, and the block decks from which `scripts/model_bench.py` takes its parameters at each corner |
| `flow/` | `run.sh`, `config.mk` and `constraint.sdc`, which take `cal_ctrl` through the stock flow and print its figures |
| `benches/` | one ngspice deck per bench, each printing `name = value`, and `sources.spice`, the reference and LO drivers they share |
| `signoff/` | `rx_channel.toml`, the locked limits, `rf_core.toml` for the drawn core, and the pending list |
| `sweeps/` | the crossing corners and the operating-point deck, run by `signoff sim` outside CI |
| `scripts/` | the model bench, the flow's figures, the crossing, Monte Carlo and operating-point records, the finger merge of the extracted core, the datasheet table, the plots |
| `tests/` | tests of those scripts (`tests/cases/` holds their inputs), the logic bench and reset test of `cal_ctrl` (`tests/logic/`), and the planted faults (`tests/faults/`) |
| `doc/` | datasheet, design review table, design notes, crossing, Monte Carlo and operating-point records |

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

`cal_ctrl` has the ports `clk` (`cal_clk`), `rst_n`, `wake`, `comp`, `code_override` and `code_in[5:0]` in, and the channel's controls above and `ready` out.
With `code_override` high the DAC takes `code_in` and the search is skipped; `code` always reads the DAC's present code.

The wake-up sequence runs from `cal_clk` at 10.24 MHz: 16 start-up cycles, a search of 4 + 5 + 5 + 4 + 4 + 4 cycles (MSB first, a bit kept while the comparator reads the output below zero) and 4 finish cycles, 46 cycles or 4.49 us in all.
