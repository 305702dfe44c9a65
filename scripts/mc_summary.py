#!/usr/bin/env python3
import argparse
import csv
import datetime
import re
import statistics
import subprocess
import sys
from pathlib import Path

from read_number import Failure, number

BEGIN = "<!-- begin of the table written by scripts/mc_summary.py from a make mc run -->"
END = "<!-- end of the table written by scripts/mc_summary.py -->"
SIGNED = re.compile(r"^offset_signed_mv\s*=\s*(\S+)\s*$", re.MULTILINE)
NETLISTS = {"schematic": "the schematic", "layout": "the extracted layout", "configured": "the configured netlists"}
# signoff's netlist column says "schematic" for these runs, but the core may come from its extraction
EXTRACTED_CORE = "* rf_core, extracted by the project"
WITH_CORE = "the drawn core's extraction and every other cell's schematic"


def signed_offsets(run_dir, corner, samples):
    found = []
    for sample in range(1, samples + 1):
        log = run_dir / "spec" / "wakeup" / f"{corner}_sample_{sample}" / "run.log"
        if not log.is_file():
            raise Failure(f"{log} is missing")
        values = SIGNED.findall(log.read_text(errors="replace"))
        if len(values) != 1:
            raise Failure(f"{log} prints offset_signed_mv {len(values)} times, not once")
        found.append(number(values[0], str(log)))
    return found


def core_extracted(run_dir, corner, sample):
    """Whether a sample's cells.spice holds the drawn core from its extraction."""
    path = run_dir / "spec" / "wakeup" / f"{corner}_sample_{sample}" / "cells.spice"
    if not path.is_file():
        raise Failure(f"{path} is missing")
    with open(path, errors="replace") as stream:
        head = [stream.readline().rstrip("\n") for _ in range(5)]
    return EXTRACTED_CORE in head


def judged_magnitudes(run_dir):
    path = run_dir / "spec" / "values.csv"
    if not path.is_file():
        raise Failure(f"{path} is missing")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or not {"row", "where", "value", "netlist"} <= set(rows[0]):
        raise Failure(f"{path} has no row, where, value and netlist columns")
    return {row["where"]: (number(row["value"], f"{path}, {row['where']}"), row["netlist"])
            for row in rows if row["row"] == "offset_after_trim"}


def summarize(values):
    magnitudes = [abs(value) for value in values]
    worst = max(range(len(values)), key=lambda index: magnitudes[index])
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return {
        "samples": len(values),
        "mean": mean,
        "sigma": sigma,
        "lowest": min(values),
        "highest": max(values),
        "worst": values[worst],
        "worst_sample": worst + 1,
        "mean_magnitude": statistics.fmean(magnitudes),
        "three_sigma": abs(mean) + 3 * sigma,
    }


def table(run_dir, corners, samples):
    judged = judged_magnitudes(run_dir)
    netlists = set()
    lines = ["| corner | samples | mean | sigma | lowest | highest | worst magnitude | mean magnitude | abs(mean) + 3 sigma |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        values = signed_offsets(run_dir, corner, samples)
        for sample, value in enumerate(values, 1):
            where = f"{corner} sample {sample}"
            if where not in judged:
                raise Failure(f"values.csv has no offset_after_trim for {where}")
            magnitude, netlist = judged[where]
            if abs(magnitude - abs(value)) > 1e-3:
                raise Failure(f"{where}: the log says {value} mV, values.csv {magnitude} mV")
            netlists.add((netlist, core_extracted(run_dir, corner, sample)))
        figures = summarize(values)
        lines.append(f"| {corner} | {figures['samples']} | {figures['mean']:+.2f} | {figures['sigma']:.2f} | "
                     f"{figures['lowest']:+.2f} | {figures['highest']:+.2f} | "
                     f"{abs(figures['worst']):.2f} (sample {figures['worst_sample']}, {figures['worst']:+.2f}) | "
                     f"{figures['mean_magnitude']:.2f} | {figures['three_sigma']:.2f} |")
    if len(netlists) != 1 or next(iter(netlists))[0] not in NETLISTS:
        raise Failure(f"the runs mix or do not name their netlists: {sorted(netlists)}")
    netlist, extracted = netlists.pop()
    return lines, WITH_CORE if extracted and netlist == "schematic" else NETLISTS[netlist]


def commit_name():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise Failure(f"git cannot name the commit: {error}") from None
    return head + " with uncommitted changes" * bool(dirty)


def write(doc, block, begin=BEGIN, end=END):
    """Replace the lines between a document's two markers with block."""
    text = doc.read_text()
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise Failure(f"{doc} must hold the two markers {begin} and {end} once each, in order")
    head, rest = text.split(begin)
    tail = rest.split(end)[1]
    doc.write_text(head + begin + "\n" + "\n".join(block) + "\n" + end + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description="mean, sigma and worst offset after trim of a make mc run")
    parser.add_argument("run_dir", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--command", required=True, help="the signoff sim command that made the runs")
    parser.add_argument("--status", type=int, required=True, help="the exit status of that command")
    parser.add_argument("--doc", type=Path, required=True)
    parser.add_argument("--commit", help="name of the commit; git is asked when it is not given")
    parser.add_argument("--date", help="date of the run, YYYY-MM-DD; today when it is not given")
    args = parser.parse_args(argv)
    try:
        if args.samples < 2:
            raise Failure("a sigma needs at least 2 samples")
        corners = [corner for corner in args.corners.split(",") if corner]
        if not corners:
            raise Failure("no corner was given")
        lines, netlist = table(args.run_dir, corners, args.samples)
        date = args.date or datetime.date.today().isoformat()
        commit = args.commit or commit_name()
        verdict = "every run finished and every row held" if args.status == 0 else "a run failed or a row was not met"
        block = [f"Run of `{args.command}` on commit {commit}, {date}, simulated on {netlist}.",
                 f"signoff sim exited with status {args.status} ({verdict}).",
                 "Offsets after trim are in mV.", ""] + lines
        write(args.doc, block)
    except Failure as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
