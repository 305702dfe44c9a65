#!/usr/bin/env python3
"""Merges the fingers of each extracted MOS into one device with nf fingers.

Magic writes every finger as a device of its own, which makes a transient of the channel
tens of times slower than the schematic. Fingers that share gate, body, model and length
and join the same two nets are one device: their widths, junction areas and perimeters add
up, and nf counts them. Every other line of the netlist, the wiring capacitance included,
is kept as it is.
"""
import sys
from pathlib import Path

GEOMETRY = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def parse_params(words, line):
    params = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"a MOS line has a word that is no parameter: {line}")
        key, value = word.split("=", 1)
        try:
            params[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"a MOS parameter is no number: {line}") from None
    for key in ("w", "l") + GEOMETRY:
        if key not in params:
            raise NetlistError(f"a MOS line lacks {key}: {line}")
    return params


def join_continuations(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("the netlist starts with a continuation line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def is_mos(words):
    return len(words) > 5 and words[0][0] in "Xx" and "fet_" in words[5]


def merge(text):
    """Returns the netlist with parallel fingers merged, and the finger and device counts."""
    lines = join_continuations(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends in the netlist")

    groups = {}
    order = []
    fingers = 0
    out = []
    for line in lines:
        words = line.split()
        if not is_mos(words):
            out.append(line)
            continue
        fingers += 1
        name, drain, gate, source, body, model = words[:6]
        params = parse_params(words[6:], line)
        first, second = sorted((drain, source))
        key = (first, second, gate, body, model, params["l"])
        if key not in groups:
            groups[key] = {"name": name, "w": 0.0, "nf": 0, "area": {first: [0.0, 0.0], second: [0.0, 0.0]}}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["w"] += params["w"]
        group["nf"] += int(params.get("nf", 1))
        group["area"][drain][0] += params["ad"]
        group["area"][drain][1] += params["pd"]
        group["area"][source][0] += params["as"]
        group["area"][source][1] += params["ps"]

    text_out = []
    for item in out:
        if isinstance(item, str):
            text_out.append(item)
            continue
        first, second, gate, body, model, length = item
        group = groups[item]
        ad, pd = group["area"][first]
        as_, ps = group["area"][second]
        text_out.append(
            f"{group['name']} {first} {gate} {second} {body} {model} w={group['w']:.6g} l={length:.6g} "
            f"nf={group['nf']} ad={ad:.6g} pd={pd:.6g} as={as_:.6g} ps={ps:.6g}")
    return "\n".join(text_out) + "\n", fingers, len(order)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source = Path(argv[1])
    if not source.is_file():
        raise SystemExit(f"error: {source} is missing")
    try:
        merged, fingers, devices = merge(source.read_text())
    except NetlistError as error:
        raise SystemExit(f"error: {source}: {error}")
    if fingers == 0:
        raise SystemExit(f"error: {source} holds no MOS")
    header = f"* {source.name} with its fingers merged by scripts/merge_fingers.py (generated)\n"
    Path(argv[2]).write_text(header + merged)
    print(f"{argv[2]}: {fingers} fingers into {devices} devices")


if __name__ == "__main__":
    main(sys.argv)
