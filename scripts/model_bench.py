#!/usr/bin/env python3
"""Model bench: block runs at the corner, the model's parameters, the model in Icarus."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_fit import (BlockError, clipping_level, compression_point, fit_odd, fit_one_pole,  # noqa: E402
                       fit_tia, iip3_volts, im3_intercept, mixer_conductance, need, read_blocks, read_tagged)
from sim_figures import FigureError, read_printed  # noqa: E402

ROOT = Path.cwd()
BLOCKS = ROOT / "model" / "blocks"
SOURCES = ["model/model_tb.sv", "model/rx_channel_model.sv", "rtl/cal_ctrl.sv"]
MIXER_FACTOR = math.sqrt(2) / math.pi

# Span of the LNA's DC transfer used for the fit, differential volts at the gates
FIT_SPAN = 0.2

# LO leakage at the mixer input, stated as the share of the trim range that it takes at the output
LEAK_SHARE = 0.55

# STATED PARAMETERS
# Values that no block run here can give, each with its reason.
STATED = {
    "ota_offset_v": (1.5e-3, "stated: one sigma of the OTA input pair as sized (design review R9), same sign as the leakage"),
    "comp_offset_v": (1.7e-3, "stated: comparator sigma in the channel, 1.70 mV (design_notes, comparator in the channel)"),
    "leak_in_v": (1e-4, "stated: LO leakage at rf_in, -70 dBm available, in phase with lo_ip"),
}


def fail(message):
    print(f"model bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def start_deck(folder, name, text):
    """Write one block deck into the run folder and start ngspice on it."""
    deck = folder / f"{name}.sp"
    deck.write_text(text.replace("$ROOT", str(ROOT)))
    log = open(folder / f"{name}.log", "w")
    return name, log, subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish_deck(started):
    """Wait for a deck that start_deck began; its log's text."""
    name, log, process = started
    code = process.wait()
    log.close()
    text = Path(log.name).read_text(errors="replace")
    if code != 0:
        raise BlockError(f"{name}: ngspice ended with {code}, see {log.name}")
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|Fatal|ERROR)\b|.*simulation\(s\) aborted", line)]
    if errors:
        raise BlockError(f"{name}: {errors[0].strip()}")
    return text


def run_deck(folder, name, text):
    return finish_deck(start_deck(folder, name, text))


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

    text = run_deck(folder, "lo_running", (BLOCKS / "lo_running.sp").read_text())
    run = f"lo_running.sp at {corner}"
    before = read_tagged(text, "circulating_0", 2)
    after = read_tagged(text, "circulating_1", 2)
    if len(before) != 1 or len(after) != 1:
        raise BlockError(f"{run} gave {len(before)} and {len(after)} averages, not one each")
    made["g_mix_s"] = (mixer_conductance(before[0], after[0]), run + ", offset step of 2 mV at the OTA")
    made["i_selfmix_a"] = (before[0][0], run + ", circulating current with no offset")

    text = run_deck(folder, "bias_start", (BLOCKS / "bias_start.sp").read_text())
    run = f"bias_start.sp at {corner}"
    made["t_bias_ns"] = (need(read_blocks(text), ["t_bias_ns"], run)[0], run + ", every bias and the TIA within 1%")

    text = run_deck(folder, "lna_on", (BLOCKS / "lna_on.sp").read_text())
    run = f"lna_on.sp at {corner}"
    made["t_lna_ns"] = (need(read_blocks(text), ["t_lna_ns"], run)[0],
                        run + ", RF supply current within 1% after lna_en, over ln(100)")

    for name, (value, why) in STATED.items():
        made[name] = (value, why)
    return made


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
        # output volts per volt of LO at the mixer input, as the model converts it
        trim_range = min(31 * made["lsb_up_v"][0], 32 * made["lsb_down_v"][0])
        leak_gain = (made["zt0_ohm"][0] * MIXER_FACTOR * made["y_mix_s"][0]
                     / (1 + made["g_mix_s"][0] * made["zin_dc_ohm"][0]))
        made["leak_mix_v"] = (LEAK_SHARE * trim_range / leak_gain,
                              f"stated: LO leakage at the mixer input, in phase with lo_ip, that moves the output by "
                              f"{LEAK_SHARE:.0%} of the trim range at {corner}")
        params = folder / "model_params.txt"
        params.write_text("".join(f"{name} = {value:.6e}  # {why}\n" for name, (value, why) in made.items()))
        for name, (value, why) in made.items():
            print(f"model parameter {name}: {value:.5g} ({why})")
        print(f"model note: the mixer-input leakage alone moves the output {1e3 * LEAK_SHARE * trim_range:.1f} mV, "
              f"against a trim range of +/-{1e3 * trim_range:.1f} mV")

        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp"), *SOURCES],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise BlockError(f"iverilog: {compiled.stderr.strip()}")
        model_gain = run_model(folder, params, "+gain")["gain_model_db"]
        tones = run_model(folder, params, "+twotone")
        linear = linearity(folder, params, made)
        # leakage and OTA offset in phase with lo_ip and in antiphase; the worse counts
        trimmed = [run_model(folder, params, "+wakeup", "+lna_off", *sign) for sign in ([], ["+leak_negative"])]
        lna_on = [run_model(folder, params, "+wakeup", *sign) for sign in ([], ["+leak_negative"])]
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
    for phase, run in zip(("0", "180"), trimmed):
        print(f"offset_before_trim_{phase}_mv = {run['offset_before_trim_mv']:.3f}")
        print(f"selfmix_code_{phase} = {run['final_code']:.0f}")
    print(f"selfmix_trim_mv = {max(run['offset_after_trim_mv'] for run in trimmed):.3f}")
    print(f"offset_lna_on_mv = {max(run['offset_after_trim_mv'] for run in lna_on):.3f}")
    print(f"model_wake_us = {trimmed[0]['wake_us']:.3f}")


if __name__ == "__main__":
    main()
