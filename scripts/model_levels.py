#!/usr/bin/env python3
"""Conversion gain of the model and of the gain bench at the same available amplitudes."""
import argparse
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

from mc_summary import commit_name, write as write_between
from read_number import Failure, number

BEGIN = "<!-- begin of the table written by scripts/model_levels.py from a make model-levels run -->"
END = "<!-- end of the table written by scripts/model_levels.py -->"
SUFFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6}


def volts(text):
    """An amplitude as signoff's --at takes it: a number with an optional m or u."""
    match = re.fullmatch(r"([0-9.eE+-]+)([mu]?)", text.strip())
    if not match:
        raise Failure(f"{text!r} is not an amplitude such as 5m")
    value = number(match[1], text) * SUFFIXES[match[2]]
    if value <= 0:
        raise Failure(f"the amplitude {text} is not positive")
    return value


def printed(text, name, what):
    """The one value of 'name = value' in a run's output."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise Failure(f"{what} prints {name} {len(found)} times, not once")
    return number(found[0], f"{what}, {name}")


def transistor_gain(gain_dir, corner, level):
    log = gain_dir / "spec" / "gain" / f"{corner}_vavail_{level}" / "run.log"
    if not log.is_file():
        raise Failure(f"{log} is missing")
    return printed(log.read_text(errors="replace"), "conv_gain_db", str(log))


def model_gain(model_dir, amplitude):
    """The model's gain at the TIA output and as the TIA input current times Z_T, tone 1 MHz from the LO."""
    for name in ("model.vvp", "model_params.txt"):
        if not (model_dir / name).is_file():
            raise Failure(f"{model_dir / name} is missing")
    done = subprocess.run(["vvp", "-n", "model.vvp", "+model_params=model_params.txt", "+gain", f"+tone_v={amplitude:g}"],
                          cwd=model_dir, capture_output=True, text=True)
    what = f"the model's gain run at {amplitude:g} V"
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise Failure(f"{what} failed: {(done.stdout + done.stderr).strip().splitlines()[-1:]}")
    return printed(done.stdout, "gain_model_db", what), printed(done.stdout, "gain_current_db", what)


def dbm(amplitude):
    return 20 * math.log10(amplitude) + 10


def table(rows):
    lines = ["| available amplitude | input | transistors, current times Z_T | model, current times Z_T | model less transistors | model at bb_out |",
             "|---|---|---|---|---|---|"]
    for level, amplitude, transistors, current, output in rows:
        lines.append(f"| {level}V | {dbm(amplitude):.1f} dBm | {transistors:.2f} dB | {current:.2f} dB | "
                     f"{current - transistors:+.2f} dB | {output:.2f} dB |")
    return lines


def write(doc, block):
    write_between(doc, block, BEGIN, END)


def main(argv=None):
    parser = argparse.ArgumentParser(description="model against transistor conversion gain at several input levels")
    parser.add_argument("run_dir", type=Path, help="folder holding the model and gain runs")
    parser.add_argument("--levels", required=True, help="available amplitudes as --at takes them, with commas between them")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--command", required=True, help="the signoff sim command of the gain runs")
    parser.add_argument("--status", type=int, required=True, help="the exit status of the runs")
    parser.add_argument("--doc", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        levels = [level for level in args.levels.split(",") if level]
        if len(levels) < 2:
            raise Failure("a comparison over levels needs two levels or more")
        model_dir = args.run_dir / "model" / "spec" / "model" / args.corner
        rows = []
        for level in levels:
            amplitude = volts(level)
            output, current = model_gain(model_dir, amplitude)
            rows.append((level, amplitude, transistor_gain(args.run_dir / "gain", args.corner, level), current, output))
        lines = table(rows)
        verdict = "every run finished and every row held" if args.status == 0 else "a run failed or a row was not met"
        block = [f"Run of `{args.command}` and of the model bench at {args.corner} on commit {commit_name()}, "
                 f"{datetime.date.today().isoformat()}. The runs exited with status {args.status} ({verdict}).", ""] + lines
        write(args.doc, block)
    except Failure as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
