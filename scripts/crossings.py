import argparse
import math
import subprocess
import sys
import tomllib
from pathlib import Path

from sim_figures import FigureError, read_runs, run_record

CONFIG = "sweeps/rx_channel_sweeps.toml"
LIMITS = "signoff/rx_channel.limits.toml"
PROJECT = "signoff/rx_channel.toml"
OUT = "build/crossings"

# shortest bench of each block
BENCHES = [
    ("s11", "front end"),
    ("noise", "front end"),
    ("balun", "front end"),
    ("gain", "mixer and TIA"),
    ("tia_loop", "TIA"),
    ("startup", "bias and TIA"),
    ("trim", "DAC"),
    ("comparator", "comparator"),
    ("wakeup", "whole loop"),
    ("power", "whole channel"),
]


# LIMITS

def load_rows(limits_path, project_path):
    rows = []
    for path, source in ((limits_path, "specification"), (project_path, "project")):
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        for row in config.get("spec", []):
            if "figure" not in row or "name" not in row:
                raise ValueError(f"{path}: a [[spec]] row without a name or figure")
            rows.append(dict(row, source=source))
    return rows


def load_crossings(config_path):
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    crossings = config.get("corner", [])
    if not crossings:
        raise ValueError(f"{config_path} adds no corner")
    for corner in crossings:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise ValueError(f"{config_path}: corner {corner.get('name', '?')} has no {key}")
    return crossings


def as_list(value):
    return value if isinstance(value, list) else [value]


def applies(row, crossing):
    """Why a row does not hold at this crossing, or None when it does."""
    if "min" not in row and "max" not in row:
        return f"{row['name']} has no limit"
    if "statistic" in row:
        return f"{row['name']} is the {row['statistic']} of mismatch samples, which a nominal run does not give"
    corners = row.get("corners")
    if corners is not None and set(corners) <= {"tt"}:
        return f"{row['name']} holds at tt only"
    temps = row.get("at", {}).get("temp")
    if temps is not None and float(crossing["temp"]) not in [float(t) for t in as_list(temps)]:
        listed = ", ".join(f"{t:g}" for t in as_list(temps))
        return f"{row['name']} holds at {listed} C"
    return None


def margin(value, row):
    """Distance inside the row's bounds; negative when the value is outside."""
    if not math.isfinite(value):
        return -math.inf
    gaps = []
    if "min" in row:
        gaps.append(value - row["min"])
    if "max" in row:
        gaps.append(row["max"] - value)
    if not gaps:
        raise ValueError(f"row {row['name']} has no bound")
    return min(gaps)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return ", ".join(parts)


def judge(value, row):
    if not math.isfinite(value):
        return "not measured"
    status = "met" if margin(value, row) >= 0 else "missed"
    return f"{status}, stretch" if row.get("stretch") else status


def worst(entries, row):
    """The (crossing, value) pair with the least margin; a tie keeps the first."""
    if not entries:
        raise ValueError(f"no value for row {row['name']}")
    return min(entries, key=lambda entry: margin(entry[1], row))


# TABLES

def number(value):
    if not math.isfinite(value):
        return str(value)
    return f"{value:.5g}"


def crossing_label(crossing):
    passives = crossing.get("res", "typical")
    return (f"{crossing['process']}, {crossing['temp']:g} C, {crossing['vdd']:g} V, "
            f"poly and MIM {passives}")


def tabulate(runs, rows, crossings, benches=BENCHES):
    """Every figure of every run, with the rows that judge it.

    Returns the lines per crossing, the misses, the failed runs and the
    judged values per row.
    """
    by_figure = {}
    for row in rows:
        by_figure.setdefault(row["figure"], []).append(row)

    tables = {}
    misses = []
    failures = []
    judged = {}
    for crossing in crossings:
        name = crossing["name"]
        lines = []
        for bench, block in benches:
            result = runs.get((bench, name))
            if result is None:
                failures.append((name, bench, "no report from signoff sim"))
                lines.append((bench, block, "", "", "", "", "no report: the run did not finish"))
                continue
            if result.error:
                failures.append((name, bench, result.error))
                lines.append((bench, block, "", "", "", "", f"run failed: {result.error}"))
                continue
            if result.left_out:
                failures.append((name, bench, f"{result.left_out} figures left off the summary line"))
            expected = {row["figure"].split(".", 1)[1] for row in rows
                        if row["figure"].startswith(bench + ".") and applies(row, crossing) is None}
            for figure in sorted(expected - set(result.figures)):
                failures.append((name, bench, f"{figure} was not printed"))
                lines.append((bench, block, figure, "", "", "", "not measured: not printed"))
            for figure, value in result.figures.items():
                figure_rows = by_figure.get(f"{bench}.{figure}", [])
                holding = [row for row in figure_rows if applies(row, crossing) is None]
                if not figure_rows:
                    lines.append((bench, block, figure, number(value), "", "", "reported"))
                    continue
                if not holding:
                    reasons = "; ".join(applies(row, crossing) for row in figure_rows)
                    lines.append((bench, block, figure, number(value), "", "", f"reported ({reasons})"))
                    continue
                for row in holding:
                    status = judge(value, row)
                    label = row["name"] if row["source"] == "specification" else f"{row['name']} (project)"
                    lines.append((bench, block, figure, number(value), label, limit_text(row), status))
                    judged.setdefault(row["name"], (row, []))[1].append((name, value))
                    if not status.startswith("met"):
                        misses.append((name, row, value, status))
        tables[name] = lines
    return tables, misses, failures, judged


def markdown(record, crossings, tables, misses, failures, judged):
    out = []
    out.append("_Generated by `scripts/crossings.py` through `make crossings`. Do not edit by hand._")
    out.append("")
    out.append("# Crossing runs")
    out.append("")
    out.append("Each block's shortest bench runs once, nominal and without mismatch samples, at the crossings "
               "of the specification's process, supply, temperature and passive ranges that the sign-off corners "
               "leave out. Every figure is set against the limit of the locked specification row that judges it, "
               "or of a project row where the figure has one. "
               "A row that holds at the typical corner alone, at another temperature or over mismatch samples "
               "is shown and not judged. The corners are added in `" + CONFIG + "`, which CI does not run.")
    out.append("")
    out.append("| run | |")
    out.append("|---|---|")
    out.append(f"| commit | {record['commit']} |")
    out.append(f"| date | {record['date']} |")
    for command in record["commands"]:
        out.append(f"| command | `{command}` |")
    out.append(f"| netlist | {record['netlist']} |")
    out.append("")

    out.append("## Crossings")
    out.append("")
    out.append("| crossing | process | temperature | supply | poly and MIM |")
    out.append("|---|---|---|---|---|")
    for crossing in crossings:
        out.append(f"| {crossing['name']} | {crossing['process']} | {crossing['temp']:g} C | "
                   f"{crossing['vdd']:g} V | {crossing.get('res', 'typical')} |")
    out.append("")

    out.append("## Misses")
    out.append("")
    if not misses and not failures:
        out.append("Every judged figure is met and every run finished.")
    else:
        out.append("| crossing | row | figure | value | limit | status |")
        out.append("|---|---|---|---|---|---|")
        for name, row, value, status in misses:
            out.append(f"| {name} | {row['name']} | {row['figure']} | {number(value)} | "
                       f"{limit_text(row)} | {status} |")
        for name, bench, message in failures:
            out.append(f"| {name} | | {bench} | | | {message} |")
    out.append("")

    out.append("## Worst over the crossings")
    out.append("")
    out.append("| row | figure | limit | worst | crossing | status |")
    out.append("|---|---|---|---|---|---|")
    for name in sorted(judged):
        row, entries = judged[name]
        where, value = worst(entries, row)
        label = name if row["source"] == "specification" else f"{name} (project)"
        out.append(f"| {label} | {row['figure']} | {limit_text(row)} | {number(value)} | {where} | "
                   f"{judge(value, row)} |")
    out.append("")

    for crossing in crossings:
        out.append(f"## {crossing['name']}: {crossing_label(crossing)}")
        out.append("")
        out.append("| bench | block | figure | value | row | limit | status |")
        out.append("|---|---|---|---|---|---|---|")
        for line in tables[crossing["name"]]:
            out.append("| " + " | ".join(line) + " |")
        out.append("")
    return "\n".join(out)


# RUNS

def commands(crossings, jobs):
    """One signoff sim per temperature, because a row's own temperature sweep would replace the corner's."""
    by_temp = {}
    for crossing in crossings:
        by_temp.setdefault(crossing["temp"], []).append(crossing["name"])
    result = []
    for temp, names in by_temp.items():
        tag = f"temp_{temp:g}"
        command = ["signoff", "sim", CONFIG, *[bench for bench, _ in BENCHES],
                   "--corner", ",".join(names), "--samples", "0", "--at", f"temp={temp:g}",
                   "-j", str(jobs), "--out", f"{OUT}/{tag}"]
        result.append((tag, command))
    return result



def describe_netlists(lines):
    """Says which cells ran from their extracted layout, from the configuration and signoff's own lines."""
    import tomllib
    with open("signoff/rx_channel.toml", "rb") as handle:
        config = tomllib.load(handle)
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    for line in lines:
        if not line.startswith("Schematic of "):
            raise SystemExit(f"error: unrecognised netlist line from signoff sim: {line}")
        listed = line.removeprefix("Schematic of ").replace(" and ", ", ").split(", ")
        if any(name in listed for name in drawn):
            raise SystemExit(f"error: a drawn cell ran as a schematic: {line}")
    text = "schematics of the other cells (no model)"
    if drawn:
        text = "extracted layout (capacitance only) of " + ", ".join(drawn) + "; " + text
    return text

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--reuse", action="store_true", help="tabulate the logs of the last run again")
    parser.add_argument("--doc", default="doc/crossings.md")
    args = parser.parse_args()

    crossings = load_crossings(CONFIG)
    rows = load_rows(LIMITS, PROJECT)
    plan = commands(crossings, args.jobs)
    Path(OUT).mkdir(parents=True, exist_ok=True)

    if args.reuse:
        record_path = Path(OUT) / "record.toml"
        if not record_path.exists():
            raise SystemExit(f"error: {record_path} is missing, so there is no run to tabulate")
        with open(record_path, "rb") as handle:
            record = tomllib.load(handle)
    else:
        record = run_record(args.doc)
        for tag, command in plan:
            print(" ".join(command), flush=True)
            with open(Path(OUT) / f"{tag}.log", "w") as log:
                subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
        record["commands"] = [" ".join(command) for _, command in plan]
        with open(Path(OUT) / "record.toml", "w") as handle:
            handle.write(f'commit = "{record["commit"]}"\ndate = "{record["date"]}"\ncommands = [\n')
            handle.writelines(f'    "{command}",\n' for command in record["commands"])
            handle.write("]\n")

    text = ""
    netlists = set()
    for tag, _ in plan:
        log = Path(OUT) / f"{tag}.log"
        if not log.exists():
            raise SystemExit(f"error: {log} is missing")
        content = log.read_text()
        text += content
        for line in content.splitlines():
            if line.startswith("Not a sign-off. "):
                netlists.add(line.split(";")[0].removeprefix("Not a sign-off. "))
    if not netlists:
        raise SystemExit("error: no signoff sim log says which netlists it simulated")
    if "commands" not in record:
        raise SystemExit("error: the run record lists no command")
    record["netlist"] = describe_netlists(netlists)

    try:
        runs = read_runs(text, {bench for bench, _ in BENCHES})
    except FigureError as error:
        raise SystemExit(f"error: {error}")
    tables, misses, failures, judged = tabulate(runs, rows, crossings)
    Path(args.doc).write_text(markdown(record, crossings, tables, misses, failures, judged) + "\n")

    binding = [miss for miss in misses if not miss[1].get("stretch")]
    print(f"{args.doc}: {len(binding)} missed, {len(misses) - len(binding)} stretch missed, "
          f"{len(failures)} runs or figures missing")
    for name, row, value, status in misses:
        print(f"  {name}: {row['name']} {row['figure']} = {number(value)} ({limit_text(row)}), {status}")
    for name, bench, message in failures:
        print(f"  {name}: {bench}: {message}")
    return 1 if binding or failures else 0


if __name__ == "__main__":
    sys.exit(main())
