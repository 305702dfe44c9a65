# Datasheet: I-path receive channel

The channel converts a 2.4 GHz IEEE 802.15.4 signal at a single-ended 50-ohm input into a differential baseband voltage at a 0.25 V common mode.
It runs from one 1.8 V supply (1.62 to 1.98 V) from -40 to 85 C, and trims its own baseband offset on every wake-up.

Every figure here comes from the CI run of commit 75ef79c (`signoff run signoff/rx_channel.toml`), simulated on the schematic with estimated wire loads.
No figure is from an extracted layout or from the model, since neither exists yet.

## Performance

| parameter | condition | typical (tt) | worst corner | limit |
|---|---|---|---|---|
| conversion gain | 2.440 GHz tone in phase with the I switches | 36.6 dB | 34.8 dB (ss_hot) | at least 25 dB |
| S11 | 2.405 to 2.480 GHz | -17.8 dB | -11.0 dB (ff_hot) | at most -8 dB |
| noise figure, balun and LNA | 2.44 GHz, `lo_ip` held on, from `.noise` | 4.76 dB | 5.51 dB (ss_hot) | at most 6 dB |
| balun imbalance | 2.44 GHz | 0.08 dB, 0.68 deg | 0.14 dB, 0.86 deg (ss_cold) | 1.5 dB, 12 deg |
| wake-up time | enable to `ready`, output settled | 4.54 us | 4.54 us | at most 5 us |
| offset after trim | ten mismatch samples per corner | 8.6 mV worst at tt | 11.7 mV (ff_hot) | at most 15 mV |
| trim range | above and below mid-scale, ten samples | +92 to +99 / -94 to -102 mV | +88 / -91 mV (ss_cold) | at least ±80 mV |
| comparator offset | sigma of 30 samples | 2.41 mV | | at most 4 mV |
| receive power | LO drive excluded | 8.24 mW | | at most 17 mW |
| power-down current | 85 C | | 1.18 uA (ff_hot) | at most 2 uA (stretch) |
| TIA phase margin | differential and common mode, worst of -40 and 85 C | 66.2 and 69.2 deg | 65.7 and 68.3 deg (ff_hot) | at least 45 deg |
| bias start-up | enable to every bias and the DAC within 1% | 0.45 us | 0.53 us (ss_hot) | at most 1.5 us |

The TIA transimpedance at 1 MHz is 4.50 kilohm for the current circulating through the I quad, and the RF path turns that current by 162 degrees at tt, which the gain bench corrects for before it applies the tone.

## Wake-up

The calibration clock is 10.24 MHz.
`cal_ctrl` holds the channel in start-up for 16 cycles, searches the six DAC bits in 26 cycles and finishes in 4 cycles, so `ready` rises 46 cycles after the first clock edge that sees `wake`.
The LNA and aux biases are enabled 4 cycles before `ready` and settle within 0.29 us (ss_cold), 0.10 us before `ready`.

![Differential output during wake-up with about -70, -30, +30 and +70 mV of offset injected, tt](img/wakeup.png)

The figure comes from `make plots` on commit bccfd24, which runs the `wakeup_inject` bench at tt on the schematic and plots its waveform files with `scripts/plots.py`.

## Operating notes

- The DAC LSB is about 3.1 mV at the output, and a higher code raises `bb_p - bb_n`.
- During the search a half-weight unit moves the output by -LSB/2, so the search rounds. It is released with the final code.
- The offset before trim in the LO-static wake-up bench stays within ±1.6 mV. With the LO running the mixer's switched conductance raises it, which the model is to show.
- The reference current is 10 uA, made as 1.2 V across a poly resistor, so the DAC step follows Rf over the resistor corners.

## Operating points at ss_cold

The bias point of every signal-path device at ss_cold (ss, -40 C, 1.62 V, poly and MIM high) is tabulated in [op_table_ss_cold.md](op_table_ss_cold.md), which `make op-table` regenerates from the schematic through `signoff sim`.
In the run of commit 4157268 every device that must be saturated keeps at least 156 mV of Vds - Vdsat.
The smallest margins are the OTA tail (156 mV), the DAC common-mode sinks (167 mV), the OTA second stage (176 mV) and the comparator preamp tail (189 mV).
The OTA input pair sits 6 mV below threshold, and the aux common-drain and common-source devices about 30 mV below, in moderate and weak inversion as sized.
