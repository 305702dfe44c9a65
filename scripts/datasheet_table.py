#!/usr/bin/env python3
"""Datasheet table of every row: limit, worst figure, where, margin and the netlist it comes from."""
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path


class TableError(Exception):
    """An input that the table cannot be built from."""


def load_rows(config_path):
    """The [[spec]] rows of a configuration and of the files that it includes, with its benches."""
    config = tomllib.loads(Path(config_path).read_text())
    rows, benches = [], {}
    included = config.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        part = tomllib.loads(Path(path).read_text())
        rows += part.get("spec", [])
    rows += config.get("spec", [])
    for bench in config.get("bench", []):
        benches[bench["name"]] = bench
    if not rows:
        raise TableError(f"{config_path} holds no rows")
    return rows, benches


def read_values(path):
    """Figures of one run from signoff's values.csv, by row name: a list of (where, value)."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: '{record['value']}' of row {record['row']} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}: row {record['row']} has {record['value']}")
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def margin(row, value):
    """Distance to the nearer limit, positive when met."""
    sides = []
    if "max" in row:
        sides.append(row["max"] - value)
    if "min" in row:
        sides.append(value - row["min"])
    if not sides:
        raise TableError(f"row {row['name']} has no limit")
    return min(sides)


def worst(row, figures):
    """The (where, value) with the least margin; the first such where two are equal."""
    if not figures:
        raise TableError(f"row {row['name']} has no figure")
    return min(figures, key=lambda item: margin(row, item[1]))


def limit_text(row):
    unit = row.get("unit", "")
    if "min" not in row and "max" not in row:
        return "reported"
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "max" in row:
        return f"at most {row['max']:g} {unit}".strip()
    return f"at least {row['min']:g} {unit}".strip()


# the lumped models of spice/transformer.spice and spice/inductors.spice
PASSIVE_MODELS = {"transformer", "lna_load", "lna_deg"}


def source(bench):
    """Which netlist a bench's figures come from."""
    if "command" in bench:
        command = bench["command"]
        if "model_bench" in command:
            return "model"
        if "running_offset" in command:
            return "extracted"
        if "logic" in command:
            return "RTL and model"
        if "flow" in command:
            return "routed logic"
        raise TableError(f"bench {bench['name']} is a command that the table does not know")
    deck = re.sub(r"\n\+", " ", Path(bench["deck"]).read_text().lower())
    if re.search(r"(?m)^x\S*\s.*\b(rx_channel|rx_rf|rf_core)\s*$", deck):
        return "extracted"
    instances = re.findall(r"(?m)^x\S*[ \t].*[ \t](\S+)[ \t]*$", deck)
    if instances and all(name in PASSIVE_MODELS for name in instances):
        return "passive models"
    return "schematic"


def table(rows, benches, values, pending):
    lines = ["| row | limit | worst | where | margin | source | status |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        bench_name = row["figure"].split(".")[0]
        if bench_name not in benches:
            raise TableError(f"row {row['name']} reads bench {bench_name}, which the configuration lacks")
        figures = values.get(row["name"], [])
        unit = row.get("unit", "")
        if "min" not in row and "max" not in row:
            if not figures:
                raise TableError(f"row {row['name']} has no figure")
            low, high = min(value for _, value in figures), max(value for _, value in figures)
            lines.append(f"| {row['name']} | reported | {low:.4g} to {high:.4g} {unit} | | | "
                         f"{source(benches[bench_name])} | reported |".replace("  ", " "))
            continue
        where, value = worst(row, figures)
        status = "met" if margin(row, value) >= 0 else "unmet"
        if row.get("out_of_reach"):
            status += ", out of reach"
        if row["name"] in pending:
            status += ", pending"
        if row.get("stretch"):
            status += " (stretch)"
        lines.append(f"| {row['name']} | {limit_text(row)} | {value:.4g} {unit} | {where} | "
                     f"{margin(row, value):.3g} {unit} | {source(benches[bench_name])} | {status} |".replace("  ", " "))
    return "\n".join(lines) + "\n"


def pending_rows(path, name):
    rows = set()
    for line in Path(path).read_text().splitlines():
        key = line.split()[0] if line.split() else ""
        if key.startswith(f"{name}:spec:"):
            rows.add(key.split(":", 2)[2])
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)
    try:
        rows, benches = load_rows(args.config)
        text = table(rows, benches, read_values(args.values), pending_rows(args.pending, Path(args.config).stem))
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
