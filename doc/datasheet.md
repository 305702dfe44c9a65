# Datasheet: I-path receive channel

The channel converts a 2.4 GHz IEEE 802.15.4 signal at a single-ended 50-ohm input into a differential baseband voltage at a 0.25 V common mode.
A hybrid balun (a planar transformer with a common-drain and a common-source aux stage on one bias current) drives a differential cascode LNA with an inductive load.
The transformer and the LNA's load and degeneration inductors are lumped models generated from one stated geometry, with Q = 8 at each winding's own port.
The LNA's current is commutated by a 25% passive mixer into an active-RC TIA with its pole near 2 MHz.
On every wake-up a 6-bit current DAC at the TIA inputs, a clocked comparator on its output and the SAR logic `cal_ctrl` cancel the baseband offset, LO self-mixing included, and `ready` rises within 5 us.
The channel runs from one 1.8 V supply (1.62 to 1.98 V) from -40 to 85 C on SKY130.

Unless a figure names another run, it comes from the CI run of commit 125b599 (`.ci/run` on a fresh clone with HOME empty, `signoff run signoff/rx_channel.toml`).
Each figure's source is one of these:
- "extracted": a bench that simulates the drawn core (`rf_core`: aux stages, LNA and both mixer quads) from its extracted layout, capacitance only, with every MIM counted once and every other block as a schematic.
- "schematic": a bench that places no part of the core.
- "passive models": the port-Q bench of the generated transformer and inductor models alone.
- "model": the real-number model, with its parameters taken from block runs on the extracted core at the same corner.
- "RTL and model": Icarus benches of `cal_ctrl`.
- "routed logic": `cal_ctrl` after OpenROAD's stock flow.

Every row whose bench places the RF section simulates `rf_core` drawn and extracted, and every row simulates `ota`, `dac`, `comparator`, `bias` and `q_term` from their schematics, since those cells are not drawn; signoff's own table therefore calls the rows "on the schematic".

## Pins

| pin | direction | function |
|---|---|---|
| `rf_in` | in | 50-ohm RF input, 2.405 to 2.480 GHz |
| `lo_ip`, `lo_in`, `lo_qp`, `lo_qn` | in | four 25% LO phases at 2.44 GHz, 0 to VDD, from 50 ohm with 30 ps edges |
| `iref` | in | 10 uA reference current (1.2 V across a poly resistor) |
| `bias_en`, `lna_en`, `comp_en` | in | enables from `cal_ctrl` |
| `code5` to `code0`, `half` | in | offset DAC code (a higher code raises `bb_p - bb_n`) and the half-LSB search unit |
| `strobe` | in | comparator strobe |
| `comp` | out | 1 when `bb_p` is above `bb_n` |
| `bb_p`, `bb_n` | out | differential baseband output, 0.25 V common mode |
| `vdd`, `vss` | supply | 1.8 V |

`cal_ctrl` takes `clk` (`cal_clk`), `rst_n`, `wake`, `comp`, `code_override` and `code_in[5:0]`, and drives the enables, the code, `half`, `strobe` and `ready`.

## Operating conditions

| parameter | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| process corners signed off | tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, poly and MIM high), ss_hot (1.62 V, 85 C, high), ff_hot (1.98 V, 85 C, low) |
| calibration clock | 10.24 MHz |
| LO | 2.44 GHz, four 25% phases, the drive excluded from the power |

## Performance

Every row of the specification and every project row, with the worst figure over the corners and samples that the row names.
The margin is the distance to the nearer limit, and negative where the row is not met.
The table is written by `scripts/datasheet_table.py signoff/rx_channel.toml build/signoff/rx_channel/spec/values.csv` from the CI run of 125b599.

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

The three aux rows are project rows of the hybrid balun. Four recorded attempts (doc/aux_attempts/) found them out of reach for this structure within its noise-figure cost, and they carry `out_of_reach` and stay in `signoff/pending` with these figures.
The logic and flow rows are judged once, at tt, because the benches have no process corner and the flow runs over its own slow and fast corners; the port-Q rows are judged at tt, because the passive models are the same at every corner.

The conversion gain is 37.9 dB at tt and 35.5 dB at ss_hot (gain bench, extracted core). Read where the channel is used, as a 1 MHz IF tone at the TIA output long after start-up, the gain at tt is 38.9 dB, 0.96 dB above the row's reading (`make gain-if` on commit 7d8e265, extracted core, [gain_if.md](gain_if.md)). The RF path turns the switch current by 146 degrees at tt, which the gain bench takes out by advancing the tone, and the TIA transimpedance at 1 MHz is 4.50 kilohm. The noise figure, with the source referred to 290 K, is 3.83 dB at tt and 4.72 dB at ss_hot, 0.10 and 0.21 dB above that with the aux outputs open (noise bench, extracted core).
The receive power is 12.3 mW at tt (power bench, extracted core). In the operating point of the power deck at tt on commit 6e52b8a (with and without `lna_en`, extracted core) the channel drew 6.8 mA, of which the LNA took 5.6 mA, 2.8 mA a side, which its 180 um pair spends for noise figure, and the rest of the channel about 1.3 mA. Since commit 9e499e1 the 0.25 V reference draws 70 uA more, so that `vcm` settles within the start-up with the Q-side termination on it.

![S11 from 0.1 to 10 GHz and the model's conversion gain against the tone's offset from the LO, tt](img/s11_gain.png)

S11 comes from the s11 bench on the extracted core and the gain curve from the model with its tt parameters; the dashed line is the gain bench's figure.
The curves were drawn by `make plots` on commit 07f5c0d, which runs the s11, noise, model and wakeup_inject benches at tt through `signoff sim` and the model's tone sweeps in Icarus, and reads the histogram's samples from the last `make mc`. The gain bench's figure is the tone at the LO itself, so it sits at zero offset on this axis.

![Shares of the output noise power at 2.44 GHz, tt](img/noise.png)

At tt the source takes 42.2% of the output noise power at the circuit's temperature, the transformer 20.6%, the LNA load 1.7%, the degeneration 0.8% and the devices of the core 34.8% (noise bench, extracted core).

## Wake-up and calibration

The calibration clock is 10.24 MHz.
`cal_ctrl` holds the channel in start-up for 16 cycles, searches the six DAC bits in 4 + 5 + 5 + 4 + 4 + 4 cycles and finishes in 4 cycles, so `ready` rises 46 cycles (4.49 us) after the first clock edge that sees `wake`.
During the search the LNA is off, the half unit moves the output by -LSB/2 so that the search rounds, and a bit is kept while the comparator reads the output below zero.
`lna_en` rises 4 cycles before `ready`, and the RF supply current settles 0.12 us before `ready` at worst (ss_cold, wake-up bench, extracted core).
The DAC LSB is 3.06 mV at tt (2.97 to 3.11 mV over the corners, from the model bench's DAC block run, which places no part of the core, so schematic).

![Differential output during wake-up with about -70, -30, +30 and +70 mV of offset injected, tt](img/wakeup.png)

The wake-up waveforms come from the `wakeup_inject` bench at tt on the extracted core; the four searches end within 1.04 mV.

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
These figures come from the flow bench of the CI run of 125b599, which runs the whole flow from the RTL.

The code override lets the DAC take a given code in place of the search result.

| port | direction | behaviour |
|---|---|---|
| `code_override` | in | High at the end of start-up: the search is skipped and `ready` rises at cycle 20. Rising during the search: the search stops at the first edge that sees it, and `ready` rises 4 cycles later. No `strobe` follows in either case |
| `code_in[5:0]` | in | Loaded into `code` when the override is taken, with the half unit off and `lna_en` high. While `code_override` stays high in finish and after `ready`, `code` follows it one cycle later |
| `code[5:0]` | out | The DAC's present code. It holds its value when `code_override` falls |

The logic bench (`tests/logic/run.sh`) runs `cal_ctrl` around the real-number model with the tt parameter file `tests/cases/model/params_tt.txt`, which the model bench wrote.
It places the offset through the model's own variables, and the ideal code is the largest code whose settled output with the half unit on, plus the comparator offset, is below zero.
Its 120 wake-ups cover every code and beyond both ends, comparator offsets of both signs, `wake` dropped and reset asserted in every phase, and the override, and they check the code, the cycle count of each phase, `ready` at cycle 46 and the levels of `lna_en`, `half` and `comp_en`.
In the CI run of 125b599 (model and RTL, no transistor simulation) it reports `failures = 0` out of 3414 checks.
The reset test in the same run, with the inputs unknown or toggling while reset is held and random known inputs after each release, reports `reset_unknown_outputs = 0` over 14338 samples.

## Model

`model/rx_channel_model.sv` is a real-number model of the channel in SystemVerilog, driven by `cal_ctrl` unchanged.
The model bench (`scripts/model_bench.py`) runs eight block decks, one of them under 20 mismatch draws, and the gain bench's two tone runs at each corner on the extracted core, prints every parameter with the run that made it, and runs the model in Icarus.

| parameter | tt | ss_cold | ss_hot | ff_hot | block run |
|---|---|---|---|---|---|
| RF switch current per available volt | 57.9 mS | 55.6 mS | 44.3 mS | 58.1 mS | `.ac`, `lo_ip` held on |
| LNA third-order term, g3/g1 at the gates | -0.54 /V2 | -0.63 /V2 | -0.61 /V2 | -0.29 /V2 | DC transfer, odd fit |
| TIA Z_T at DC and pole | 4.97 kilohm, 2.15 MHz | 5.31 kilohm, 1.79 MHz | 5.57 kilohm, 1.77 MHz | 4.53 kilohm, 2.66 MHz | `.ac`, one-pole fit |
| TIA input impedance at 1 MHz and 1 kHz | 159 and 11 ohm | 169 and 9 ohm | 251 and 16 ohm | 134 and 13 ohm | `.ac` |
| running mixer's conductance between the TIA inputs | 2.67 mS | 2.39 mS | 2.28 mS | 2.88 mS | LO-running transient of 40 LO periods, 2 mV step at the OTA |
| DAC LSB above and below mid-scale | 3.06 mV | 2.97 mV | 3.05 mV | 3.11 mV | DC at codes 0, 32 and 63 |
| bias start-up, LNA settling time constant | 554 ns, 45 ns | 690 ns, 59 ns | 689 ns, 57 ns | 453 ns, 34 ns | transients from power-down and from `lna_en` |
| TIA output limit and knee | 0.494 V, 16.9 | 0.488 V, 14.4 | 0.490 V, 13.0 | 0.493 V, 15.4 | `.dc` of the TIA with the mixer attached |

The model's gain is the 25% mixer's sqrt(2)/pi times the RF switch current and the one-pole Z_T, divided by 1 + G Z_in because the running mixer's conductance shunts the TIA input.
It is 0.29 to 0.46 dB above the transistor gain over the corners (limit 1 dB).
The running mixer's conductance rose from 1.54 to 2.67 mS at tt with the retuned front end, so the model's shunt factor is now about 0.70 at tt.
No parameter is stated. The OTA's and comparator's offset sigmas come from 20 mismatch draws of a block deck (reference, bias, TIA and comparator, with the kit's mismatch switched on and the seed set for each draw), the conductance and self-mixing current from the running bench's LO-running block, and the LO leakage at `rf_in` from the extracted core's capacitances, which couple no LO line to the LNA's input side.
The model runs the wake-up with the LNA held off and its offsets at their positive and negative 3-sigma points, each offset taking its share in proportion to its variance at the output.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| OTA offset sigma, input | 1.34 mV | 1.34 mV | 1.38 mV | 1.33 mV |
| comparator offset sigma, at its preamp's balance | 0.92 mV | 0.88 mV | 0.94 mV | 0.94 mV |
| self-mixing current, LNA off | -38 nA | -29 nA | -27 nA | -50 nA |
| offset before trim at +3 and -3 sigma | +57.2, -57.6 mV | +54.6, -55.0 mV | +56.3, -56.6 mV | +55.9, -56.4 mV |
| final codes | 13, 50 | 13, 50 | 13, 50 | 13, 50 |
| offset after trim, the worse (limit 15 mV) | 0.94 mV | 0.21 mV | 0.17 mV | 1.64 mV |
| DAC range left at 3 sigma | 38.8 mV | 38.3 mV | 39.4 mV | 41.5 mV |

These are model figures from the model bench, with its block runs on the extracted core. The comparator sigma is its preamp's static balance and leaves out the latch's own offset behind the preamp gain; the comparator bench reads 1.15 mV sigma at tt with the latch.
The sigmas are estimates from 20 draws. Those of the CI run of 7a8fd6d were 1.42 to 1.50 mV for the OTA, and with them the model's planted fault `model_offset_gain_doubled` was caught; with these it leaves 10.5 to 14.5 mV after the search and is missed (`signoff/pending`).
Once the LNA turns on after the search, the extracted core adds no leakage at `rf_in`, so the offset stays where the search left it.

![Fundamental and third-order product against input power per tone, model at tt](img/iip3.png)

The IIP3 is +2.6 dBm at tt and +2.3 dBm at worst (ss_hot), from a two-tone run of the model with the third-order term fitted from the LNA's DC transfer.
The LNA is a pseudo-differential pair with no tail, so the square-law parts of its transfer cancel and the fitted term is only the short-channel part.
The model has no limit on the LNA's output swing or the switches' overdrive, so its IIP3 is an upper bound.
The channel's own linearity, with the TIA's limit, is under Linearity below.

## Linearity

The TIA sets the channel's large-signal limit. `model/blocks/tia_dc.sp` sweeps a differential current into the TIA inputs by `.dc` from -150 to +150 uA, with the channel's mixer attached (the extracted core, `lo_ip` held on, since a DC sweep cannot run the LO), the LNA off and the DAC at mid-scale.
The model bench fits the output against Z_T at DC times the input current, and the model applies the fitted transfer after its one-pole TIA:

    bb_out = u / (1 + s u^2 + |u/L|^(2n))^(1/(2n))

Here u is the one-pole TIA's output, L the limit on u's side and n the knee. The term s = -2 n c3 keeps the sweep's own small-signal third-order coefficient c3, which a cubic fit of the points within half the output range gives. The fit stays within 1.7 to 8.4 mV of every point, the most at ss_cold, where the output keeps rising past the knee.

| corner | TIA limit | knee | c3 | iip3 (LNA) | receiver_iip3 | p1db | max_input |
|---|---|---|---|---|---|---|---|
| tt | +0.494 / -0.494 V | 16.9 | -0.0029 /V2 | +2.63 dBm | +2.27 dBm | -32.4 dBm | -34.4 dBm |
| ss_cold | +0.488 / -0.488 V | 14.4 | -0.0018 /V2 | +2.45 dBm | +2.31 dBm | -32.6 dBm | -34.6 dBm |
| ss_hot | +0.490 / -0.490 V | 13.0 | -0.0043 /V2 | +2.32 dBm | +2.14 dBm | -30.0 dBm | -32.0 dBm |
| ff_hot | +0.493 / -0.493 V | 15.4 | -0.0051 /V2 | +4.93 dBm | +3.33 dBm | -32.2 dBm | -34.2 dBm |

These are model figures, with every parameter from block runs on the extracted core at the same corner, from the model bench. The largest input moved by up to 0.2 dB from the first runs on commit 0d5db79, since it is read after a calibration whose offsets now come from block runs.

- `iip3` is the specification's row: tones 100 and 120 kHz from the LO, the products read as TIA input current, so it holds the LNA's third-order term alone.
- `receiver_iip3` takes tones 5 and 9.5 MHz above the LO (IEEE 802.15.4's adjacent and alternate channels) at -45 and -40 dBm each. The product at 0.5 MHz is read at `bb_out` over 2 us, which holds whole periods of every tone, and referred to the input through the model's gain at 0.5 MHz. The figure is taken at -40 dBm, where the product rises 2.98 to 3.00 dB per dB at every corner, and the bench fails if that slope leaves 3 +/- 0.2.
- `p1db` steps a tone 1 MHz from the LO from -40 to -24 dBm in 0.5 dB steps, after the calibration, and interpolates where the gain at `bb_out` falls 1 dB below its value at -50 dBm.
- `max_input` is the level in the same run at which the peak of the one-pole TIA output reaches the fitted limit.

At small signals the channel's intercept is 0.1 to 1.6 dB below the LNA's, because the blockers lose 7 to 10 dB (5 MHz) and 11 to 15 dB (9.5 MHz) to the TIA pole, and the TIA's transfer is within 0.3% of linear up to about 0.44 V at tt. The intercept therefore describes the small-signal region only. The TIA clips hard, and the gain is 1 dB down only about 2.0 dB above `max_input`.

The fitted transfer is static and taken at DC. At 5 and 9.5 MHz the OTA has less loop gain, so the TIA may distort the blockers more than the model shows; no transistor two-tone run with the blockers has been made. 

## Offset with the LO running

The search runs with the LO on, while the specification's wake-up bench holds it static.
The running mixer then places a conductance G between the TIA inputs, which multiplies the OTA's input offset by 1 + Z_T G at the output, and self-mixing adds a current.
The `running` bench combines, for each mismatch sample, the LO-running mixer and TIA (LNA off, DAC at mid-scale with the half unit, 40 LO periods with and without a 2 mV test offset at the OTA gate) with the comparator's flip point on its own TIA, and prints the output offset that the search must cancel.

| corner | G | 1 + Z_T G | self-mixing at the output | mean | sigma | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|---|---|---|
| tt | 2.67 mS | 14.4 | -0.19 mV | +2.8 mV | 13.6 mV | -37.9 mV | +43.6 mV |
| ss_cold | 2.39 mS | 13.8 | -0.16 mV | +2.8 mV | 13.1 mV | -36.4 mV | +42.0 mV |
| ss_hot | 2.28 mS | 13.9 | -0.15 mV | +3.0 mV | 13.8 mV | -38.4 mV | +44.4 mV |
| ff_hot | 2.89 mS | 14.1 | -0.23 mV | +2.5 mV | 13.3 mV | -37.5 mV | +42.5 mV |

G, the gain and the self-mixing come from the nominal sample and the statistics from ten samples, all from the running bench on the extracted core (the baseband cells on their schematics).
The OTA's input offset has 0.89 to 0.93 mV sigma over those samples and the comparator's flip point 1.60 to 1.74 mV.
Ten samples give a loose estimate. In the CI run of 7a8fd6d the same bench read 19.1 to 20.1 mV sigma and -61.4 to +59.3 mV at 3 sigma. The circuit's offset paths have not changed since. The kit draws mismatch per instance, and the resistors added to `bias` on commit 9e499e1 give every sample new draws. With seven unconnected resistors added to the earlier `bias` in their place, the bench reads -38.0 to +43.6 mV at tt, as the present circuit does, against -60.1 to +58.3 mV without them (`signoff sim signoff/rx_channel.toml running --corner tt --samples 10` on the files of 125b599, with the bias netlist replaced).

The row `offset_running_3sigma` holds the mean plus and minus 3 sigma of that offset over ten samples inside the 80 mV that the trim-range rows hold at every corner and sample.
The offset is about 14 times the OTA's own, so the OTA's input pair sets it; the comparator and self-mixing add little.
`make wakeup-lo` on commit 4dfa96b ran the whole transistor wake-up with the LO running at tt and ss_hot on the extracted core, nominal and two samples ([wakeup_lo.md](wakeup_lo.md)). Every search ended inside the range and left at most 1.32 mV, from offsets before trim of -10.2 and +17.5 mV on the two samples at tt.

## Offset over mismatch

The CI run holds the offset after trim over ten mismatch samples at each corner: 2.12 mV at worst (ff_hot, sample 8, wake-up bench, extracted core).
Outside CI, `make mc` on commit 1b4d860 ran the wake-up bench with 50 samples at tt and at ss_hot on the extracted core ([monte_carlo.md](monte_carlo.md)).

| corner | mean | sigma | worst | abs(mean) + 3 sigma |
|---|---|---|---|---|
| tt | +0.08 mV | 1.24 mV | 2.95 mV | 3.80 mV |
| ss_hot | +0.16 mV | 1.21 mV | 2.96 mV | 3.78 mV |

![Offset after trim over 50 samples at tt and ss_hot](img/offset_hist.png)

## Crossings of the ranges

`make crossings` on commit 8b12d2c ran each block's shortest bench on the extracted core at seven crossings of process, supply, temperature and passives that the sign-off corners leave out ([crossings.md](crossings.md)).
Every row of the specification is met there, with S11 at worst -12.3 dB, NF 5.02 dB and conversion gain 35.4 dB.
The aux rows miss there as they do at the sign-off corners (aux gain 0.32 to 0.63 dB, phase 16 to 56 degrees).

The transformer and inductor models take the kit's typical layer figures. `make passive-corners` on commit 4046350 wrote them again with the kit's minimum and maximum capacitance figures and ran the front-end benches on them at the four sign-off corners ([passive_corners.md](passive_corners.md)). S11 is at worst -9.9 dB with the low figures (ff_hot) and -9.1 dB with the high ones (ss_hot), and NF at worst 5.12 dB (high, ss_hot).

## Area

| part | area | source |
|---|---|---|
| drawn core (`rf_core`) | 168.6 by 164.7 um, 0.028 mm2 | Magic layout, LVS clean (`signoff run signoff/rf_core.toml`, CI run of 125b599) |
| calibration logic (`cal_ctrl`) | 75.3 by 75.3 um, 0.0057 mm2 (cells 2170 um2) | stock flow, CI run of 125b599 |
| transformer | about 0.20 mm2 | estimated: the 450 um square outline of spice/passives.toml |
| LNA load and degeneration inductors | about 0.13 mm2 | estimated: the 300 and 200 um square outlines of spice/passives.toml |
| TIA, DAC, comparator, bias and Q termination | about 0.10 mm2 | estimated: 0.066 mm2 of MIM and about 3500 um2 of devices and resistors from the schematics, with 30% for spacing and five times the device area for wiring |
| total | about 0.47 mm2 | estimated, the inductive parts dominating |

## Operating points at ss_cold

The bias point of every signal-path device at ss_cold (ss, -40 C, 1.62 V, poly and MIM high) is tabulated in [op_table_ss_cold.md](op_table_ss_cold.md), which `make op-table` regenerates from the schematic through `signoff sim`.
In the run of commit 9117c16 every device that must be saturated keeps at least 156 mV of Vds - Vdsat, and the LNA pair carries 2.78 mA a side.
The smallest margins are the OTA tail (156 mV), the DAC common-mode sinks (167 mV), the OTA second stage (176 mV) and the comparator preamp tail (189 mV).
The OTA input pair sits 6 mV below threshold, and the aux common-drain and common-source devices about 30 mV below, in moderate and weak inversion as sized.

## Layout

![The drawn core, rf_core](img/rf_core.png)

The core passes KLayout's and Magic's DRC and netgen's LVS and holds at least 41.7 mS of RF current per side (ss_hot) on Magic's own extraction (CI run of 125b599).
Magic extracts 1665 fF of wiring, which counts the metal3-metal4 overlap under every MIM on top of the kit's MIM model; the netlist that the channel simulates takes out 697 fF of it under the 15 MIMs and keeps 968 fF ([mim_overlap.md](mim_overlap.md)).
The LNA's pair and cascodes are 180 um wide, drawn as two interdigitated columns of 45 fingers a device, mirror-symmetric about the core's axis, with Cex at 9.5 um and the tuning MIMs at 12 um.
