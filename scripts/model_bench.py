#!/usr/bin/env python3
"""Model bench: block runs at the corner, the model's parameters, the model in Icarus."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from block_runs import finish_deck, run_deck, start_deck  # noqa: E402
from model_fit import (BlockError, clipping_level, compression_point, fit_odd, fit_one_pole, fit_tia,  # noqa: E402
                       iip3_volts, im3_intercept, lo_coupling, need, offset_spread, read_blocks, read_tagged)
from running_offset import LO_NAMES, lo_figures  # noqa: E402
from sim_figures import FigureError, read_printed  # noqa: E402

ROOT = Path.cwd()
BLOCKS = ROOT / "model" / "blocks"
SOURCES = ["model/model_tb.sv", "model/rx_channel_model.sv", "rtl/cal_ctrl.sv"]

# Span of the LNA's DC transfer used for the fit, differential volts at the gates
FIT_SPAN = 0.2

# Mismatch draws of the OTA and comparator for their sigmas
SPREAD_DRAWS = 20

# the LO lines and the nets on the LNA's input side of the drawn core
LO_NETS = ("lo_ip", "lo_in", "lo_qp", "lo_qn")
INPUT_NETS = ("rf_in", "sec_p", "sec_n", "aux_p", "aux_n")


def fail(message):
    print(f"model bench failed: {message}", file=sys.stderr)
    sys.exit(1)


# The gain bench's two transients, the tone advanced and the tone inverted, as two decks that run
# side by side; each keeps the bench's .ac runs for the tone's phase and Z_T.
TONE_FIRST = "* tone advanced by theta"
TONE_SECOND = "* same with the tone inverted"
TONE_END = "let ibb_ua ="


def gain_decks(text):
    """The conversion gain bench split into its in-phase and inverted tone runs, with the run
    folder's models and cells. Each echoes 'block tone_current_a AMPS', the Z_T and the available volts."""
    marks = [text.find(mark) for mark in (TONE_FIRST, TONE_SECOND, TONE_END)]
    if -1 in marks or marks != sorted(marks) or text.count(TONE_FIRST) != 1 or text.count(TONE_SECOND) != 1:
        raise BlockError("benches/gain.sp no longer has its two tone runs where the model bench splits it")
    head = "\n".join(["* model block: transistor conversion gain, from benches/gain.sp", ".include header.spice",
                      ".include cells.spice", *text[:marks[0]].splitlines()[1:]]) + "\n"
    tail = 'echo "block zt_ohm $zt"\necho "block vavail_v $&vavail"\n.endc\n.end\n'
    first = text[marks[0]:marks[1]] + 'echo "block tone_current_a $ibb_pos"\n'
    second = text[marks[1]:marks[2]] + 'echo "block tone_current_a $&ibb_neg"\n'
    return head + first + tail, head + second + tail


def block_parameters(folder, corner):
    """Every parameter of the model, each as (value, the run that made it)."""
    made = {}

    text = run_deck(folder, "rf_ac", (BLOCKS / "rf_ac.sp").read_text())
    values = read_blocks(text)
    run = f"rf_ac.sp at {corner}"
    names = ["gm_rf_s", "gate_gain", "y_mix_s", "zin_ohm", "zin_dc_ohm"]
    for name, value in zip(names, need(values, names, run)):
        made[name] = (value, run)
    zt0, pole = fit_one_pole([tuple(row) for row in read_tagged(text, "zt_point", 2)])
    made["zt0_ohm"] = (zt0, run + ", one-pole fit of Z_T from 0.1 to 4 MHz")
    made["pole_hz"] = (pole, run + ", one-pole fit of Z_T from 0.1 to 4 MHz")

    text = run_deck(folder, "lna_dc", (BLOCKS / "lna_dc.sp").read_text())
    run = f"lna_dc.sp at {corner}"
    g1, g3 = fit_odd([tuple(row) for row in read_tagged(text, "dc_point", 2)], FIT_SPAN)
    iip3_volts(g1, g3)
    made["k3_per_v2"] = (g3 / g1, run + f", odd fit to fifth order over +/-{FIT_SPAN} V at the gates")

    text = run_deck(folder, "dac", (BLOCKS / "dac.sp").read_text())
    run = f"dac.sp at {corner}"
    mid, half, top, bottom = need(read_blocks(text), ["code32_v", "code32_half_v", "code63_v", "code0_v"], run)
    made["dac_mid_v"] = (mid, run)
    made["lsb_up_v"] = ((top - mid) / 31, run + ", (code 63 - code 32)/31")
    made["lsb_down_v"] = ((mid - bottom) / 32, run + ", (code 32 - code 0)/32")
    made["half_step_v"] = (half - mid, run)

    text = run_deck(folder, "running_lo", (ROOT / "benches" / "running" / "lo.sp").read_text())
    run = f"benches/running/lo.sp at {corner}"
    g_mix, i_selfmix = lo_figures(dict(zip(LO_NAMES, need(read_blocks(text), LO_NAMES, run))))
    made["g_mix_s"] = (g_mix, run + ", offset step of 2 mV at the OTA")
    made["i_selfmix_a"] = (i_selfmix, run + ", circulating current at zero input voltage")

    text = run_deck(folder, "bias_start", (BLOCKS / "bias_start.sp").read_text())
    run = f"bias_start.sp at {corner}"
    made["t_bias_ns"] = (need(read_blocks(text), ["t_bias_ns"], run)[0], run + ", every bias and the TIA within 1%")

    text = run_deck(folder, "lna_on", (BLOCKS / "lna_on.sp").read_text())
    run = f"lna_on.sp at {corner}"
    made["t_lna_ns"] = (need(read_blocks(text), ["t_lna_ns"], run)[0],
                        run + ", RF supply current within 1% after lna_en, over ln(100)")

    spread = offset_spread(spread_draws(folder))
    run = f"offset_spread.sp at {corner}, {SPREAD_DRAWS} mismatch draws"
    made["ota_sigma_v"] = (spread["ota_sigma_v"], run + ", input voltage that the OTA holds")
    made["comp_sigma_v"] = (spread["comp_sigma_v"], run + ", TIA output at which the preamp balances")

    made["leak_in_v"] = (input_leakage(folder / "cells.spice"),
                         "extracted rf_core: no capacitance from the LO lines to " + ", ".join(INPUT_NETS))
    return made


def spread_draws(folder):
    """Rows of the offset-spread deck under each mismatch draw. Each draw includes the run's own
    header with the kit's mismatch switched on and the seed set, as a sample's header has them."""
    header = (folder / "header.spice").read_text()
    if len(re.findall(r"(?m)^\.param MC_MM_SWITCH=0\s*$", header)) != 1 or len(re.findall(r"(?m)^\.option seed=", header)) != 1:
        raise BlockError("the run's header has no single nominal MC_MM_SWITCH and seed line to draw mismatch from")
    deck = (BLOCKS / "offset_spread.sp").read_text()
    draws = []
    for seed in range(1, SPREAD_DRAWS + 1):
        drawn = re.sub(r"(?m)^\.option seed=.*$", f".option seed={seed}",
                       header.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"))
        (folder / f"mismatch_header_{seed}.spice").write_text(drawn)
        text = run_deck(folder, f"offset_spread_{seed}",
                        deck.replace(".include mismatch_header.spice", f".include mismatch_header_{seed}.spice"))
        draws.append(read_tagged(text, "spread_point", 3))
    return draws


def input_leakage(netlist):
    """LO leakage at rf_in from the extracted core's capacitances. The model carries no other
    path into the LNA's input, so a capacitance from an LO line to any input-side net stops the bench."""
    coupled = {pair: farads for pair, farads in lo_coupling(netlist.read_text(), "rf_core", LO_NETS).items()
               if pair[1] in INPUT_NETS and farads > 0}
    if coupled:
        listed = ", ".join(f"{lo} to {net} {1e15 * farads:.3g} fF" for (lo, net), farads in sorted(coupled.items()))
        raise BlockError(f"the extracted core couples the LO into the LNA's input ({listed}), which the model does not carry")
    return 0.0


def tia_parameters(folder, corner, zt0):
    """The TIA output stage's limits and shape, from its DC sweep with the mixer attached."""
    text = run_deck(folder, "tia_dc", (BLOCKS / "tia_dc.sp").read_text())
    run = f"tia_dc.sp at {corner}"
    fitted = fit_tia([tuple(row) for row in read_tagged(text, "tia_point", 2)], zt0)
    why = (f"{run}, output against {zt0:.1f} ohm times the input current, fitted within "
           f"{1e3 * fitted['worst_v']:.1f} mV; DC transimpedance {fitted['gain']:.4f} times Z_T's")
    return {"tia_limit_pos_v": (fitted["limit_pos_v"], why), "tia_limit_neg_v": (fitted["limit_neg_v"], why),
            "tia_knee": (fitted["knee"], why), "tia_soft_per_v2": (fitted["soft_per_v2"], why)}


def start_gain(folder):
    decks = gain_decks((ROOT / "benches" / "gain.sp").read_text())
    return [start_deck(folder, name, deck) for name, deck in zip(("gain_tone", "gain_inverted"), decks)]


def transistor_gain(started, corner):
    """The gain bench's figure: half the difference of the two tone runs, times Z_T at 1 MHz."""
    names = ["tone_current_a", "zt_ohm", "vavail_v"]
    (plus, zt, vavail), (minus, zt_again, _) = [need(read_blocks(finish_deck(run)), names, f"{run[0]}.sp at {corner}")
                                               for run in started]
    if zt != zt_again:
        raise BlockError(f"the two tone runs at {corner} found Z_T of {zt} and {zt_again} ohm")
    return 20 * math.log10(abs(plus - minus) / 2 * zt / vavail)


def model_output(folder, params, *flags):
    done = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+model_params={params}", *flags],
                          cwd=folder, capture_output=True, text=True)
    (folder / f"model{''.join(flag.replace('+', '_') for flag in flags)}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise BlockError(f"the model run {' '.join(flags)} failed: {(done.stdout + done.stderr).strip().splitlines()[-1:]}")
    return done.stdout


def run_model(folder, params, *flags):
    return read_printed(model_output(folder, params, *flags))


def linearity(folder, params, made):
    """The receiver's IIP3 at the TIA output, its 1 dB compression point and largest input."""
    text = model_output(folder, params, "+blockers")
    inband = read_tagged(text, "inband_point", 3)
    if len(inband) != 1:
        raise BlockError(f"the blocker run gave {len(inband)} in-band gains, not one")
    _, tone, out = inband[0]
    if tone <= 0:
        raise BlockError("the blocker run's in-band tone has no amplitude")
    rows = [(level, a, product) for level, a, product, _, _ in read_tagged(text, "im3_point", 5)]
    iip3, slope = im3_intercept(rows, out / tone)

    rows = read_tagged(model_output(folder, params, "+compression"), "level_point", 5)
    if len(rows) < 10:
        raise BlockError(f"the compression run gave {len(rows)} levels")
    p1db = compression_point([(level, a, out) for level, a, out, _, _ in rows])
    largest = clipping_level([(level, high, low) for level, _, _, high, low in rows],
                             made["tia_limit_pos_v"][0], made["tia_limit_neg_v"][0])
    return {"receiver_iip3_dbm": iip3, "im3_slope_db_per_db": slope, "inband_gain_0p5mhz_db": 20 * math.log10(out / tone),
            "p1db_dbm": p1db, "max_input_dbm": largest}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not corner or not folder.is_dir():
        fail("SIGNOFF_DIR and SIGNOFF_CORNER must name the run folder and corner")
    gain_runs = []
    try:
        # the gain transients take longest, so they run beside the block decks
        gain_runs = start_gain(folder)
        made = block_parameters(folder, corner)
        made.update(tia_parameters(folder, corner, made["zt0_ohm"][0]))
        params = folder / "model_params.txt"
        params.write_text("".join(f"{name} = {value:.6e}  # {why}\n" for name, (value, why) in made.items()))
        for name, (value, why) in made.items():
            print(f"model parameter {name}: {value:.5g} ({why})")

        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp"), *SOURCES],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise BlockError(f"iverilog: {compiled.stderr.strip()}")
        model_gain = run_model(folder, params, "+gain")["gain_model_db"]
        tones = run_model(folder, params, "+twotone")
        linear = linearity(folder, params, made)
        # offsets at their positive and negative 3-sigma points; the worse counts
        trimmed = [run_model(folder, params, "+wakeup", "+lna_off", *sign) for sign in ([], ["+negative"])]
        lna_on = [run_model(folder, params, "+wakeup", *sign) for sign in ([], ["+negative"])]
        gain = transistor_gain(gain_runs, corner)
    except (BlockError, FigureError, KeyError, OSError) as error:
        for _, _, process in gain_runs:
            process.kill()
        fail(str(error))

    print(f"gain_transistor_db = {gain:.4f}")
    print(f"gain_model_db = {model_gain:.4f}")
    print(f"gain_error_db = {abs(model_gain - gain):.4f}")
    print(f"iip3_dbm = {tones['iip3_dbm']:.3f}")
    for name, value in linear.items():
        print(f"{name} = {value:.3f}")
    for side, run in zip(("positive", "negative"), trimmed):
        print(f"offset_before_trim_{side}_mv = {run['offset_before_trim_mv']:.3f}")
        print(f"selfmix_code_{side} = {run['final_code']:.0f}")
    print(f"selfmix_trim_mv = {max(run['offset_after_trim_mv'] for run in trimmed):.3f}")
    print(f"trim_margin_3sigma_mv = {min(run['trim_margin_mv'] for run in trimmed):.3f}")
    print(f"offset_lna_on_mv = {max(run['offset_after_trim_mv'] for run in lna_on):.3f}")
    print(f"model_wake_us = {trimmed[0]['wake_us']:.3f}")


if __name__ == "__main__":
    main()
