import datetime
import re
import subprocess
from dataclasses import dataclass, field

LINE = re.compile(r"^(?P<bench>[A-Za-z0-9_]+) (?P<where>[^:]+): (?P<body>.*)$")
PAIR = re.compile(r"^(?P<name>[A-Za-z_][A-Za-z0-9_]*)=(?P<value>\S+)$")


MORE = re.compile(r"^(?P<head>.*) and (?P<count>[0-9]+) more$")


class FigureError(Exception):
    pass


@dataclass
class Run:
    figures: dict = field(default_factory=dict)
    error: str = ""
    left_out: int = 0  # figures that signoff sim left off its summary line


def split_where(where):
    corner, *settings = where.split()
    params = {}
    for setting in settings:
        key, sep, value = setting.partition("=")
        if not sep or not key or not value:
            raise FigureError(f"unreadable run label '{where}'")
        params[key] = value
    return corner, params


def parse_body(body):
    figures = {}
    for item in body.split(", "):
        match = PAIR.match(item.strip())
        if not match:
            return None
        try:
            figures[match["name"]] = float(match["value"])
        except ValueError:
            return None
    return figures


def read_runs(text, benches):
    # A run that ended in an error keeps its message in place of the figures.
    # A figure printed as nan stays nan, so the table shows it as not measured.
    runs = {}
    for line in text.splitlines():
        match = LINE.match(line.rstrip())
        if not match or match["bench"] not in benches:
            continue
        corner, _ = split_where(match["where"])
        key = (match["bench"], corner)
        if key in runs:
            raise FigureError(f"two reports for {match['bench']} at {corner}")
        body = match["body"].strip()
        more = MORE.match(body)
        left_out = int(more["count"]) if more else 0
        figures = parse_body(more["head"] if more else body)
        if figures is None:
            runs[key] = Run(error=body)
        else:
            runs[key] = Run(figures=figures, left_out=left_out)
    return runs


PRINTED = re.compile(r"^(?P<name>[a-z_][a-z0-9_]*) = (?P<value>\S+)$")


def read_printed(text):
    """Scalars that an ngspice deck printed into its run.log, one 'name = value' a line."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if not match:
            continue
        try:
            values[match["name"]] = float(match["value"])
        except ValueError:
            raise FigureError(f"unreadable value in '{line.strip()}'")
    return values


# RUN RECORD

def git(*args):
    return subprocess.run(["git", *args], capture_output=True, text=True, check=True).stdout.strip()


def run_record(generated):
    commit = git("rev-parse", "--short", "HEAD")
    changed = [line for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
               if not line.endswith(generated)]
    if changed:
        commit += " with uncommitted changes"
    return {"commit": commit, "date": datetime.datetime.now().strftime("%Y-%m-%d %H:%M")}
