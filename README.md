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

Every figure below comes from the CI run of commit 125b599 (`.ci/run` on a fresh clone with HOME empty, `signoff run signoff/rx_channel.toml`), in the table that `scripts/datasheet_table.py` writes from the run's `spec/values.csv`.
The worst value is taken over the corners tt, ss_cold, ss_hot and ff_hot, and over the mismatch samples where the row has them.
The source says which netlist a figure comes from: "extracted" is a bench that simulates the drawn core (`rf_core`: aux stages, LNA and both mixer quads) from its extracted layout, capacitance only, with every MIM counted once and every other block as a schematic; "schematic" is a bench that places no part of the core; "passive models" is the port-Q bench of the generated transformer and inductor models; "model" is the real-number model with its parameters from block runs on the extracted core at the same corner; "RTL and model" and "routed logic" are the Icarus benches of `cal_ctrl` and its run through OpenROAD's stock flow.
Every row whose bench places the RF section simulates `rf_core` drawn and extracted, and every row simulates `ota`, `dac`, `comparator`, `bias` and `q_term` from their schematics, since those cells are not drawn; signoff therefore labels the rows of `signoff/rx_channel.toml` "on the schematic".

| row | limit | worst | where | margin | source | status |
|---|---|---|---|---|---|---|
| function_tt | at least 25 dB | 37.93 dB | tt | 12.9 dB | extracted | met |
| conversion_gain | at least 25 dB | 35.46 dB | ss_hot | 10.5 dB | extracted | met |
| s11 | at most -8 dB | -13.37 dB | ss_hot | 5.37 dB | extracted | met |
| noise_figure | at most 6 dB | 4.719 dB | ss_hot | 1.28 dB | extracted | met |
| balun_gain_imbalance | at most 1.5 dB | 0.02178 dB | ff_hot | 1.48 dB | extracted | met |
| balun_phase_imbalance | at most 12 deg | 0.5197 deg | ff_hot | 11.5 deg | extracted | met |
| wakeup_time | at most 5 us | 4.538 us | ss_cold | 0.462 us | extracted | met |
| offset_after_trim | at most 15 mV | 2.119 mV | ff_hot sample 8 | 12.9 mV | extracted | met |
| offset_before_trim | reported | -2.018 to 2.197 mV | | | extracted | reported |
| trim_range_positive | at least 80 mV | 88.24 mV | ss_cold sample 1 | 8.24 mV | schematic | met |
| trim_range_negative | at least 80 mV | 91.35 mV | ss_cold sample 1 | 11.3 mV | schematic | met |
| comparator_offset | at most 4 mV | 1.153 mV | tt, sigma of 30 samples | 2.85 mV | schematic | met |
| receive_power | at most 17 mW | 12.34 mW | tt | 4.66 mW | extracted | met |
| power_down_current | at most 2 uA | 1.276 uA | ff_hot temp=85 | 0.724 uA | extracted | met (stretch) |
| tia_phase_margin | at least 45 deg | 65.25 deg | ff_hot temp=85 | 20.2 deg | extracted | met |
| cmfb_phase_margin | at least 45 deg | 68.17 deg | ff_hot temp=85 | 23.2 deg | extracted | met |
| bias_startup | at most 1.5 us | 0.7139 us | ss_hot | 0.786 us | schematic | met |
| model_gain_agreement | at most 1 dB | 0.4618 dB | ff_hot | 0.538 dB | model | met |
| model_selfmix_cancelled | at most 15 mV | 1.635 mV | ff_hot | 13.4 mV | model | met |
| iip3 | at least -20 dBm | 2.316 dBm | ss_hot | 22.3 dBm | model | met (stretch) |
| logic_bench | at most 0 | 0 | tt | 0 | RTL and model | met |
| logic_reset | at most 0 | 0 | tt | 0 | RTL and model | met |
| logic_routed | at most 0 | 0 | tt | 0 | routed logic | met |
| logic_setup_slow | at least 0 ns | 35.98 ns | tt | 36 ns | routed logic | met |
| logic_hold_slow | at least 0 ns | 0.9644 ns | tt | 0.964 ns | routed logic | met |
| logic_setup_fast | at least 0 ns | 38.86 ns | tt | 38.9 ns | routed logic | met |
| logic_hold_fast | at least 0 ns | 0.2013 ns | tt | 0.201 ns | routed logic | met |
| offset_after_trim_injected | at most 15 mV | 1.038 mV | tt inject_ua=-14 | 14 mV | extracted | met |
| offset_running_3sigma | -80 to 80 mV | 44.38 mV | ss_hot, 3sigma of 10 samples | 35.6 mV | extracted | met |
| running_conductance | reported | 2.278 to 2.885 mS | | | extracted | reported |
| running_offset_gain | reported | 13.82 to 14.37 | | | extracted | reported |
| selfmix_offset | reported | -0.2281 to -0.1546 mV | | | extracted | reported |
| model_trim_margin_3sigma | at least 0 mV | 38.3 mV | ss_cold | 38.3 mV | model | met |
| lna_settled_before_ready | at least 0 us | 0.1152 us | ss_cold | 0.115 us | extracted | met |
| tia_release_from_vdd | at most 0 | 0 | tt | 0 | schematic | met |
| half_unit_step | -2 to -1 mV | -1.556 mV | ff_hot | 0.444 mV | schematic | met |
| trim_rounding_injected | at most 2 mV | 1.038 mV | tt inject_ua=-14 | 0.962 mV | extracted | met |
| balun_aux_gain_tt | at least 2 dB | 0.4759 dB | tt | -1.52 dB | extracted | unmet, out of reach, pending |
| balun_aux_gain | at least 1.5 dB | 0.2882 dB | ss_hot | -1.21 dB | extracted | unmet, out of reach, pending |
| balun_aux_phase | at most 15 deg | 64.44 deg | ss_hot | -49.4 deg | extracted | unmet, out of reach, pending |
| balun_aux_nf_cost | at most 0.7 dB | 0.2108 dB | ss_hot | 0.489 dB | extracted | met |
| s11_wideband | at most 0 dB | -0.9258 dB | ss_cold | 0.926 dB | extracted | met |
| port_q_primary | 7.9 to 8.1 | 8 | tt | 0.1 | passive models | met |
| port_q_secondary | 7.9 to 8.1 | 8 | tt | 0.1 | passive models | met |
| port_q_lna_load | 7.9 to 8.1 | 8 | tt | 0.1 | passive models | met |
| port_q_lna_deg | 7.9 to 8.1 | 8 | tt | 0.1 | passive models | met |
| receiver_iip3 | at least -20 dBm | 2.142 dBm | ss_hot | 22.1 dBm | model | met |

`signoff run signoff/rx_channel.toml` ends `SIGNOFF OPEN`. Five of the six planted faults of that configuration (a TIA feedback slip, an LO phase slip that only the model's agreement catches, a settling cycle moved between two bits of the search, the geometry script quoting Q on each half-turn instead of at the winding's port, and the DAC's two top bits taking each other's code line) are caught.
The sixth, the model counting 2 Rf twice in the OTA offset's gain, is missed. With the model's OTA sigma at 1.33 to 1.38 mV from its 20 draws, the patched model's offsets reach 105 to 111 mV at 3 sigma, and the search still leaves only 10.5 to 14.5 mV, under the 15 mV of `model_selfmix_cancelled`. It stays in as a listed miss in `signoff/pending`.
The other open items are the aux stages' gain and phase rows of the hybrid balun. Four recorded attempts (doc/aux_attempts/) found them out of reach for this structure within its noise-figure cost, and they carry `out_of_reach` with those records and stay in `signoff/pending` with their figures.
In the same CI run, `signoff run signoff/rf_core.toml` ends `SIGNOFF PASS`: the drawn core (168.6 by 164.7 um) has no DRC error in KLayout's deck or Magic's, matches its schematic in netgen, carries 1665 fF of wiring in Magic's own extraction, holds at least 41.7 mS of RF current per side on it (ss_hot), and its planted layout fault (a dropped LNA source via) is caught.
The search runs with the LO on, where the running mixer's conductance (2.28 to 2.89 mS) multiplies the OTA's offset about 14 times. The `running` bench combines the LO-running mixer and TIA with the comparator for each mismatch sample, and the offset that the search must cancel stays within -38.4 to +44.4 mV at 3 sigma, inside the 80 mV that the DAC reaches each way. Ten samples give a loose estimate, and the CI run of 7a8fd6d read -61.4 to +59.3 mV from other draws of the same circuit (doc/datasheet.md, Offset with the LO running). The model, with its offsets from block runs and no stated value, cancels its 3-sigma offsets with at least 38.3 mV of range left, and its IIP3 at the TIA output with blockers 5 and 9.5 MHz off is +2.1 dBm at worst.
The transformer, LNA load and degeneration are lumped models that `scripts/passives.py` generates from the geometry in `spice/passives.toml`, with Q = 8 at each winding's own port.
Outside CI, on the extracted core, `make crossings` met every row of the specification at seven crossings of the ranges (doc/crossings.md, commit 8b12d2c), `make passive-corners` met the front-end rows with the passive models at the kit's capacitance extremes (doc/passive_corners.md, commit 4046350), and `make mc` gave 1.24 and 1.21 mV sigma of offset after trim over 50 samples at tt and at ss_hot, 2.96 mV at worst (doc/monte_carlo.md, commit 1b4d860). `make gain-if` read 38.9 dB at tt with a 1 MHz IF tone at the TIA output, 0.96 dB above the `conversion_gain` row's method (doc/gain_if.md, commit 7d8e265). `make wakeup-lo` ran the whole transistor wake-up with the LO running at tt and ss_hot, nominal and two samples, and every search ended inside the range with at most 1.32 mV left (doc/wakeup_lo.md, commit 4dfa96b).

## Getting started

The project needs the tools of this machine image: ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, xschem, Magic, KLayout, OpenROAD, Yosys and OpenROAD's stock flow (ORFS) under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command.
`signoff` judges every row of the specification against the benches; only a run that ends in `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

```
make            # netlists the cells, draws and extracts the core, builds the logic, runs the main job: conversion gain at tt
make test       # what CI runs: the build, the script tests, signoff run on every configuration, and the pending list
make models     # writes spice/transformer.spice and spice/inductors.spice from spice/passives.toml
make crossings  # outside CI: each block's shortest bench at seven crossings of the ranges, into doc/crossings.md
make passive-corners  # outside CI: the front-end benches on the passive models at the kit's capacitance extremes
make mim-probe  # draws and extracts lone MIMs, for the overlap that the core's extraction takes out
make mc         # outside CI: 50 wake-up samples at tt and ss_hot, into doc/monte_carlo.md
make model-levels  # outside CI: the model's gain at three input levels against the gain bench, into doc/model_levels.md
make wakeup-lo  # outside CI: whole wake-ups with the LO running at tt and ss_hot, beside the LO-static bench, into doc/wakeup_lo.md
make gain-if    # outside CI: conversion gain read by DFT at a 1 MHz IF at tt, into doc/gain_if.md
make op-table   # the operating points at ss_cold, into doc/op_table_ss_cold.md
make plots      # the datasheet's curves from tt runs, the model's sweeps and the last make mc, into doc/img/
make flow       # cal_ctrl through OpenROAD's stock flow on sky130hd, into build/flow, and its route and slack figures
```

`make sim BENCH=noise CORNER=ss_hot` runs one bench at one corner.
`.ci/run` installs what is missing and calls `make test` under `scripts/cpu_time.py`, which prints the CPU minutes (user and system) of every process below it and fails above 200.
On the 8-core development machine `make test` of 125b599 took 941 s and 104.5 CPU minutes on a fresh clone with HOME empty, with nothing else running; `make test` of c2092e8, before the running-offset bench, took 55.4 CPU minutes.

The datasheet is `doc/datasheet.md`. `make plots` redraws its curves in `doc/img/` (S11 and gain against frequency, noise shares, the wake-up with injected offsets, the offset histogram of the last `make mc`, IIP3 from the model, and the core's layout through `make layout-png`).

## Layout of the tree

| path | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics: `balun_aux`, `lna`, `mixer`, `q_term`, `ota`, `dac`, `comparator`, `bias` |
| `spice/` | written upper levels (`tia.spice`, `rx_channel.spice`, `rf_core.spice`), the passives' geometry (`passives.toml`) and the transformer and inductor models generated from it |
| `layout/` | `rf_core.tcl`, the Magic script that draws the RF core (aux stages, LNA, mixer quads) into `build/layout/` |
| `rtl/` | `cal_ctrl.sv`, the wake-up sequencer and SAR controller |
| `model/` | `rx_channel_model.sv`, the real-number model of the channel, its testbench, and the block decks from which `scripts/model_bench.py` takes its parameters at each corner |
| `flow/` | `run.sh`, `config.mk` and `constraint.sdc`, which take `cal_ctrl` through the stock flow and print its figures |
| `benches/` | one ngspice deck per bench, each printing `name = value`, `sources.spice`, the reference and LO drivers they share, and `running/`, the two block decks of the running-offset bench |
| `signoff/` | `rx_channel.toml`, the locked limits, `rf_core.toml` for the drawn core, and the pending list |
| `sweeps/` | the crossing corners, the operating-point deck, the wake-up with the LO running and the gain at a 1 MHz IF, run by `signoff sim` outside CI |
| `scripts/` | the passive models' generator, the noise figure at 290 K, the model bench and the running-offset bench with the block runs they share, the flow's figures, the crossing, Monte Carlo, operating-point, LO-running wake-up and IF gain records, the MIM overlap removal and finger merge of the extracted core, the datasheet table, the plots, the CPU report of CI |
| `tests/` | tests of those scripts (`tests/cases/` holds their inputs), the logic bench and reset test of `cal_ctrl` (`tests/logic/`), and the planted faults (`tests/faults/`) |
| `doc/` | datasheet, design review table, design notes, the aux stages' recorded attempts, crossing, passive-corner, Monte Carlo, lone-MIM, operating-point, LO-running wake-up and IF gain records |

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
