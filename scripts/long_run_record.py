#!/usr/bin/env python3
import argparse
import datetime
import math
import re
import sys
from pathlib import Path

from mc_summary import commit_name, write
from read_number import Failure, number

BEGIN = "<!-- begin of the record written by scripts/long_run_record.py -->"
END = "<!-- end of the record written by scripts/long_run_record.py -->"
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)
POINT = re.compile(r"^(\w+?)(?:_sample_(\d+))?$")
EXTRACTED_CORE = "* rf_core, extracted by the project"
WITH_CORE = "the drawn core's extraction (rf_core, capacitance only) and every other cell's schematic"
SCHEMATIC = "the schematics alone"

RUNNING = ("offset_pre_mv", "code_final", "offset_signed_mv", "wake_us", "ripple_pp_mv")
STATIC = ("offset_pre_mv", "code_final", "offset_signed_mv", "wake_us")
GAIN_IF = ("out_amp_mv", "gain_if_db", "settle_db", "out_dc_mv")
GAIN = ("conv_gain_db",)


def figures(log, names):
    if not log.is_file():
        raise Failure(f"{log} is missing")
    printed = PRINTED.findall(log.read_text(errors="replace"))
    found = {}
    for name in names:
        values = [value for key, value in printed if key == name]
        if len(values) != 1:
            raise Failure(f"{log} prints {name} {len(values)} times, not once")
        found[name] = number(values[0], f"{log}, {name}")
    return found


def netlist(run):
    path = run / "cells.spice"
    if not path.is_file():
        raise Failure(f"{path} is missing")
    with open(path, errors="replace") as stream:
        head = [stream.readline().rstrip("\n") for _ in range(5)]
    return WITH_CORE if EXTRACTED_CORE in head else SCHEMATIC


def point_folders(run_dirs, bench):
    """Every run of a bench in the given --out folders, by corner and sample (0 for the nominal one)."""
    found = {}
    for run_dir in run_dirs:
        folder = run_dir / "spec" / bench
        if not folder.is_dir():
            continue
        for run in sorted(path for path in folder.iterdir() if path.is_dir()):
            match = POINT.match(run.name)
            if not match:
                raise Failure(f"{run} is not named CORNER or CORNER_sample_N")
            key = (match.group(1), int(match.group(2) or 0))
            if key in found:
                raise Failure(f"{run} and {found[key]} are the same point")
            found[key] = run
    return found


def one_netlist(names):
    if len(set(names)) != 1:
        raise Failure(f"the runs mix their netlists: {sorted(set(names))}")
    return names[0]


def sample_name(sample):
    return f"sample {sample}" if sample else "nominal"


def inside(code):
    if code != round(code) or not 0 <= code <= 63:
        raise Failure(f"final code {code} is not a code from 0 to 63")
    return "yes" if 0 < code < 63 else "no"


def wakeup_lo_table(running_dirs, static_dir, corners, samples):
    """The table, and the points that gave no figure; those rows say why."""
    running = point_folders(running_dirs, "wakeup_lo")
    static = point_folders([static_dir], "wakeup")
    lines = ["| corner | sample | LO | offset before trim (mV) | final code | offset after trim (mV) | wake-up time (us) "
             "| search inside the range | output ripple (mV peak to peak) |",
             "|---|---|---|---|---|---|---|---|---|"]
    netlists = []
    missing = []
    for corner in corners:
        for sample in [0] + samples:
            for lo, runs, names in (("static", static, STATIC), ("running", running, RUNNING)):
                where = f"| {corner} | {sample_name(sample)} | {lo} |"
                try:
                    if (corner, sample) not in runs:
                        raise Failure(f"no LO-{lo} run of {corner} {sample_name(sample)} was found")
                    run = runs[(corner, sample)]
                    values = figures(run / "run.log", names)
                    code = inside(values["code_final"])
                    netlists.append(netlist(run))
                except Failure as error:
                    missing.append(str(error))
                    lines.append(f"{where} no figure: {error} | | | | | |")
                    continue
                ripple = f"{values['ripple_pp_mv']:.2f}" if "ripple_pp_mv" in values else ""
                lines.append(f"{where} {values['offset_pre_mv']:+.2f} | {values['code_final']:.0f} | "
                             f"{values['offset_signed_mv']:+.2f} | {values['wake_us']:.3f} | {code} | {ripple} |")
    if not netlists:
        raise Failure("no run gave its figures")
    return lines, one_netlist(netlists), missing


def gain_if_table(if_dir, row_dir, corner):
    if_run = if_dir / "spec" / "gain_if" / corner
    row_run = row_dir / "spec" / "gain" / corner
    at_if = figures(if_run / "run.log", GAIN_IF)
    by_method = figures(row_run / "run.log", GAIN)
    source = one_netlist([netlist(if_run), netlist(row_run)])
    difference = at_if["gain_if_db"] - by_method["conv_gain_db"]
    if not math.isfinite(difference):
        raise Failure("the gain difference is not a finite number")
    lines = ["| figure | value |", "|---|---|",
             f"| output amplitude at 1 MHz, `bb_p - bb_n` | {at_if['out_amp_mv']:.3f} mV |",
             f"| gain at the 1 MHz IF, DFT over 0.5 to 1.5 us | {at_if['gain_if_db']:.2f} dB |",
             f"| the same over 0.4 to 1.4 us, less the above | {-at_if['settle_db']:+.3f} dB |",
             f"| output DC over the window | {at_if['out_dc_mv']:+.2f} mV |",
             f"| conversion_gain by the specification's method (`gain` bench) | {by_method['conv_gain_db']:.2f} dB |",
             f"| IF reading less the specification's method | {difference:+.2f} dB |"]
    return lines, source


def main(argv=None):
    parser = argparse.ArgumentParser(description="records of make wakeup-lo and make gain-if from their runs")
    parser.add_argument("record", choices=["wakeup-lo", "gain-if"])
    parser.add_argument("--running", type=Path, action="append", default=[], help="--out folder of LO-running wake-up runs")
    parser.add_argument("--static", type=Path, help="--out folder of the LO-static wake-up runs")
    parser.add_argument("--corners", default="tt", help="corners, with commas between them")
    parser.add_argument("--samples", default="", help="mismatch samples beside the nominal run, with commas between them")
    parser.add_argument("--if-run", type=Path, help="--out folder of the gain_if run")
    parser.add_argument("--row-run", type=Path, help="--out folder of the gain run")
    parser.add_argument("--command", action="append", required=True, help="a signoff sim command that made the runs")
    parser.add_argument("--status", type=int, help="the exit status of those commands, 0 when all ended 0")
    parser.add_argument("--unfinished", action="store_true", help="some of the commands had not ended")
    parser.add_argument("--doc", type=Path, required=True)
    parser.add_argument("--commit", help="name of the commit; git is asked when it is not given")
    parser.add_argument("--date", help="date of the run, YYYY-MM-DD; today when it is not given")
    args = parser.parse_args(argv)
    try:
        if (args.status is None) != args.unfinished:
            raise Failure("give either --status or --unfinished")
        corners = [corner for corner in args.corners.split(",") if corner]
        if not corners:
            raise Failure("no corner was given")
        if args.record == "wakeup-lo":
            if not args.running or not args.static:
                raise Failure("wakeup-lo needs --running and --static")
            samples = [int(number(word, "--samples")) for word in args.samples.split(",") if word]
            lines, source, missing = wakeup_lo_table(args.running, args.static, corners, samples)
        else:
            if not args.if_run or not args.row_run or len(corners) != 1:
                raise Failure("gain-if needs --if-run, --row-run and one corner")
            lines, source = gain_if_table(args.if_run, args.row_run, corners[0])
            missing = []
        commit = args.commit or commit_name()
        date = args.date or datetime.date.today().isoformat()
        if args.unfinished:
            outcome = "Some of these commands had not ended when this record was written."
        elif args.status == 0:
            outcome = "signoff sim exited with status 0 (every run finished and every row held)."
        else:
            outcome = f"signoff sim exited with status {args.status} (a run failed or a row was not met)."
        block = [f"Written by `scripts/long_run_record.py` from the runs of commit {commit}, {date}, "
                 f"simulated on {source}. The commands were:", "", "```"] + args.command + ["```", "",
                 outcome, ""]
        if missing:
            block += [f"{len(missing)} of the runs gave no figure, and their rows below say why.", ""]
        write(args.doc, block + lines, BEGIN, END)
    except Failure as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for reason in missing:
        print(f"error: {reason}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
