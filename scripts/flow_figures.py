#!/usr/bin/env python3
import json
import re
import sys
from pathlib import Path

from read_number import Failure, number

STAGE_PATH = Path("sky130hd", "cal_ctrl", "base")
CORNERS = ("slow", "fast")

# one-corner STA and the flow's two-corner session differ by a few ps on the input paths
AGREEMENT_NS = 0.025

VIOLATION = re.compile(r"^violation type:", re.MULTILINE)
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
TROUBLE = re.compile(r"^.*\b(warning|error)\b.*$", re.MULTILINE | re.IGNORECASE)


def read(path):
    if not path.is_file():
        raise Failure(f"{path} is missing")
    return path.read_text(errors="replace")


def metrics(path):
    try:
        data = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise Failure(f"{path} is not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(data, dict):
        raise Failure(f"{path} holds no metrics object")
    return data


def metric(data, key, path):
    if key not in data:
        raise Failure(f"{path} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise Failure(f"{path}: {key} is {value!r}, not a number")
    return number(str(value), f"{path}, {key}")


def route_violations(logs, reports):
    path = logs / "5_2_route.json"
    counted = metric(metrics(path), "detailedroute__route__drc_errors", path)
    report = reports / "5_route_drc.rpt"
    listed = len(VIOLATION.findall(read(report)))
    if counted != listed:
        raise Failure(f"{path} counts {counted:g} route violations but {report} lists {listed}")
    return listed


def corner_slacks(path, corner):
    text = read(path)
    if not re.search(rf"^corner {corner}: \S+", text, re.MULTILINE):
        raise Failure(f"{path} does not say that it times the {corner} corner")
    trouble = TROUBLE.search(text)
    if trouble:
        raise Failure(f"{path}: {trouble.group(0).strip()}")
    found = {}
    for kind, value in WORST.findall(text):
        if kind in found:
            raise Failure(f"{path} gives the worst {kind} slack twice")
        found[kind] = number(value, f"{path}, worst slack {kind}")
    for kind in ("max", "min"):
        if kind not in found:
            raise Failure(f"{path} gives no worst {kind} slack")
    return found["max"], found["min"]


def figures(work):
    work = Path(work)
    logs = work / "logs" / STAGE_PATH
    reports = work / "reports" / STAGE_PATH
    final_path = logs / "6_report.json"
    final = metrics(final_path)

    out = {"route_violations": route_violations(logs, reports)}

    slacks = {corner: corner_slacks(reports / f"6_sta_{corner}.rpt", corner) for corner in CORNERS}
    for corner in CORNERS:
        out[f"setup_slack_{corner}_ns"], out[f"hold_slack_{corner}_ns"] = slacks[corner]

    # the corners' worst must be the flow's own, or the STA read another design
    for index, check, key in ((0, "setup", "finish__timing__setup__ws"), (1, "hold", "finish__timing__hold__ws")):
        worst = min(slacks[corner][index] for corner in CORNERS)
        flow = metric(final, key, final_path)
        if abs(worst - flow) > AGREEMENT_NS:
            raise Failure(f"worst {check} slack over the corners is {worst:.4f} ns, the flow's is {flow:.4f} ns")

    out["core_area_um2"] = metric(final, "finish__design__core__area", final_path)
    out["design_area_um2"] = metric(final, "finish__design__instance__area", final_path)
    return out


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except Failure as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if name == "route_violations":
            print(f"{name} = {value}")
        elif name.endswith("_ns"):
            print(f"{name} = {value:.4f}")
        else:
            print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
