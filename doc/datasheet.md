# Datasheet: I-path receive channel

The channel converts a 2.4 GHz IEEE 802.15.4 signal at a single-ended 50-ohm input into a differential baseband voltage at a 0.25 V common mode.
It runs from one 1.8 V supply (1.62 to 1.98 V) from -40 to 85 C, and trims its own baseband offset on every wake-up.

Every figure here comes from the CI run of commit ebd3322 (`signoff run signoff/rx_channel.toml` in `.ci/run`) unless it names another run.
The RF figures, the wake-up and the power come from benches that simulate the drawn core (`rf_core`) from its extracted layout, capacitance only, with every other block as a schematic; the trim range, half-unit step, comparator offset and start-up come from benches on schematics alone. No figure comes from the model, which is not built yet.

## Performance

| parameter | condition | typical (tt) | worst corner | limit | source |
|---|---|---|---|---|---|
| conversion gain | 2.440 GHz tone in phase with the I switches | 36.2 dB | 34.9 dB (ss_hot) | at least 25 dB | extracted |
| S11 | 2.405 to 2.480 GHz | -12.8 dB | -10.4 dB (ff_hot) | at most -8 dB | extracted |
| noise figure, balun and LNA | 2.44 GHz, `lo_ip` held on, from `.noise` | 4.12 dB | 4.55 dB (ss_hot) | at most 6 dB | extracted |
| balun imbalance | 2.44 GHz | 0.33 dB, 0.19 deg | 0.38 dB, 0.41 deg (ss_hot) | 1.5 dB, 12 deg | extracted |
| aux gain | aux outputs connected less open, 2.44 GHz | 0.79 dB | 0.58 dB (ss_hot) | 2 dB at tt, 1.5 dB (project rows, open) | extracted |
| aux phase | aux part against the transformer's part, at the tap and at sec_n | 29 deg | 55 deg (ss_hot) | 15 deg (project row, open) | extracted |
| NF cost of the aux stages | NF less NF with the aux outputs open | -0.16 dB | -0.03 dB (ss_cold) | 0.7 dB (project row) | extracted |
| wake-up time | enable to `ready`, output settled | 4.54 us | 4.54 us | at most 5 us | extracted |
| offset after trim | ten mismatch samples per corner | 1.81 mV worst at tt | 1.82 mV (ss_hot) | at most 15 mV | extracted |
| trim range | above and below mid-scale, ten samples | +95 / -98 mV nominal | +88.9 / -92.1 mV (ss_cold) | at least ±80 mV | schematic |
| comparator offset | sigma of 30 samples | 0.91 mV | | at most 4 mV | schematic |
| receive power | LO drive excluded | 7.86 mW | | at most 17 mW | extracted |
| power-down current | 85 C | 0.13 uA | 1.28 uA (ff_hot) | at most 2 uA (stretch) | extracted |
| TIA phase margin | differential and common mode, worst of -40 and 85 C | 65.7 and 68.9 deg | 65.1 and 68.0 deg (ff_hot) | at least 45 deg | extracted |
| bias start-up | enable to every bias and the DAC within 1% | 0.45 us | 0.53 us (ss_hot) | at most 1.5 us | schematic |

The TIA transimpedance at 1 MHz is 4.50 kilohm for the current circulating through the I quad, and the RF path turns that current by 149 degrees at tt (extracted), which the gain bench corrects for before it applies the tone.

## Wake-up

The calibration clock is 10.24 MHz.
`cal_ctrl` holds the channel in start-up for 16 cycles, searches the six DAC bits in 26 cycles and finishes in 4 cycles, so `ready` rises 46 cycles after the first clock edge that sees `wake`.
`lna_en` rises 4 cycles before `ready` and opens the LNA's cascode gates; the LNA gate bias, its 9 pF centre-tap decoupling and the aux biases stay up from `bias_en`. The RF supply current settles 0.14 us before `ready` at worst (ss_cold, extracted).

![Differential output during wake-up with about -70, -30, +30 and +70 mV of offset injected, tt](img/wakeup.png)

The figure comes from `make plots` on commit bccfd24, which runs the `wakeup_inject` bench at tt on the schematic and plots its waveform files with `scripts/plots.py`.

## Calibration logic

`cal_ctrl` goes through OpenROAD's stock flow (ORFS) on sky130_fd_sc_hd, driven by `flow/run.sh` (`make flow`).
The routed block is 75.3 by 75.3 um, with a core of 4384 um2 of which the standard cells take 2170 um2 (25 flip-flops, 260 cells without fill).
The clock is constrained at 50 ns against the 97.66 ns of `cal_clk`, and every delay carries a 5% derate.
The slacks come from OpenSTA on the routed layout with its OpenRCX parasitics, one corner at a time.

| figure | slow (ss, -40 C, 1.60 V) | fast (ff, -40 C, 1.95 V) | limit |
|---|---|---|---|
| setup slack | 35.98 ns | 38.86 ns | at least 0 |
| hold slack | 0.96 ns | 0.20 ns | at least 0 |
| detailed-route violations | 0 | | 0 |

The kit has no sky130_fd_sc_hd Liberty at 1.62 or 1.98 V, so the corners use the nearest views, 1.60 V and 1.95 V.
These figures come from `signoff sim signoff/rx_channel.toml flow --corner tt` on commit 24da802, which runs the whole flow from the RTL.

The code override lets the DAC take a given code in place of the search result.

| port | direction | behaviour |
|---|---|---|
| `code_override` | in | High at the end of start-up: the search is skipped and `ready` rises at cycle 20. Rising during the search: the search stops at the first edge that sees it, and `ready` rises 4 cycles later. No `strobe` follows in either case |
| `code_in[5:0]` | in | Loaded into `code` when the override is taken, with the half unit off and `lna_en` high. While `code_override` stays high in finish and after `ready`, `code` follows it one cycle later |
| `code[5:0]` | out | The DAC's present code. It holds its value when `code_override` falls |

The logic bench (`tests/logic/run.sh`) runs `cal_ctrl` around the real-number model with the tt parameter file `tests/cases/model/params_tt.txt`.
It places the offset through the model's own variables, and the ideal code is the largest code whose settled output with the half unit on, plus the comparator offset, is below zero.
Its 120 wake-ups cover every code and beyond both ends, comparator offsets of both signs, `wake` dropped and reset asserted in every phase, and the override, and they check the code, the cycle count of each phase, `ready` at cycle 46 and the levels of `lna_en`, `half` and `comp_en`.
In `signoff sim signoff/rx_channel.toml logic --corner tt` on commit 522bfbc (model and RTL, no transistor simulation) it reports `failures = 0` out of 3414 checks.
The reset test in the same run, with the inputs unknown or toggling while reset is held and random known inputs after each release, reports `reset_unknown_outputs = 0` over 14338 samples.

## Operating notes

- The DAC LSB is about 3.1 mV at the output, and a higher code raises `bb_p - bb_n`.
- During the search a half-weight unit moves the output by -LSB/2, so the search rounds. It is released with the final code.
- The offset before trim in the LO-static wake-up bench stays within -3.3 to +1.5 mV. With the LO running the mixer's switched conductance raises it, which the model is to show.
- The reference current is 10 uA, made as 1.2 V across a poly resistor, so the DAC step follows Rf over the resistor corners.
- The balun's aux stages draw about 0.3 to 0.5 mA over the corners. Their gain and phase targets are not met (0.58 to 0.82 dB, 13 to 55 degrees); the design notes and the design review give the cause.

## Drawn core and outside-CI runs

The drawn core (`rf_core`: aux stages, LNA and both mixer quads, [layout picture](img/rf_core.png)) is 133.7 by 174.5 um and carries 1569 fF of extracted wiring; `signoff run signoff/rf_core.toml` passes DRC, LVS and its own row (CI run of ebd3322).
The crossing runs ([crossings.md](crossings.md), `make crossings` on commit 4157268, extracted core) meet every row of the specification at seven crossings of the ranges, with S11 at worst -10.5 dB, NF 4.97 dB and conversion gain 34.3 dB.
The Monte Carlo runs ([monte_carlo.md](monte_carlo.md), `make mc` on commit b9ff801, schematic) give an offset after trim of +0.10 ± 1.61 mV at tt and +0.17 ± 1.62 mV at ss_hot over 50 samples, 3.3 mV at worst.

## Operating points at ss_cold

The bias point of every signal-path device at ss_cold (ss, -40 C, 1.62 V, poly and MIM high) is tabulated in [op_table_ss_cold.md](op_table_ss_cold.md), which `make op-table` regenerates from the schematic through `signoff sim`.
In the run of commit 4157268 every device that must be saturated keeps at least 156 mV of Vds - Vdsat.
The smallest margins are the OTA tail (156 mV), the DAC common-mode sinks (167 mV), the OTA second stage (176 mV) and the comparator preamp tail (189 mV).
The OTA input pair sits 6 mV below threshold, and the aux common-drain and common-source devices about 30 mV below, in moderate and weak inversion as sized.
