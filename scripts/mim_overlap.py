#!/usr/bin/env python3
"""Takes the metal3-metal4 overlap that Magic counts under each MIM out of an extracted netlist.

Magic extracts the metal4 top plate of a cap_mim_m3_1 over its metal3 bottom plate as wiring,
although the kit's MIM model already holds the capacitance between the plates. For every MIM
this subtracts what a lone drawn MIM shows (doc/mim_overlap.md) from the capacitor between its
two plate nets, and keeps every other line as it is.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from merge_fingers import NetlistError, join_continuations  # noqa: E402

# LONE MIM FIGURES
# Magic's coupling between the plates of a lone cap_mim_m3_1, as `make mim-probe` measures it.
# The metal4 plate is the MIM less 0.195 um on each side. The fringe is the mean over the
# plate's four edges. The edge beside the bottom-plate contact carries twice what the others do,
# and Magic's w and l do not tell which edge that is once a rectangle is turned.
MODEL = "sky130_fd_pr__cap_mim_m3_1"
UNMEASURED = ("sky130_fd_pr__cap_mim_m3_2",)
AREA_AF_UM2 = 84.03
FRINGE_AF_UM = 33.13
INSET_UM = 0.39

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def plate_overlap(w, l):
    """The capacitance in farads that Magic extracts between the plates of one w by l um MIM."""
    a, b = w - INSET_UM, l - INSET_UM
    if a <= 0 or b <= 0:
        raise NetlistError(f"a MIM of {w:g} by {l:g} um is smaller than its metal4 plate's inset")
    return (AREA_AF_UM2 * a * b + FRINGE_AF_UM * 2 * (a + b)) * 1e-18


def farads(word, line):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)", word, re.I)
    if not match:
        raise NetlistError(f"a capacitor's value is no number: {line}")
    return float(match[1]) * SCALE.get(match[2].lower(), 1.0)


def words_of(line):
    return line.split("$", 1)[0].split()


def mim_of(words, line):
    """The plate nets and the overlap of a MIM line, or None for any other line."""
    models = [word for word in words[1:] if word.lower() in (MODEL, *UNMEASURED)]
    if not words or words[0][0] not in "Xx" or not models:
        return None
    if len(words) < 4 or words[3].lower() != models[0].lower():
        raise NetlistError(f"a MIM line does not give two plates and then its model: {line}")
    if words[3].lower() != MODEL:
        raise NetlistError(f"no lone {words[3]} has been measured: {line}")
    top, bottom = words[1], words[2]
    if top == bottom:
        raise NetlistError(f"a MIM has both plates on {top}: {line}")
    params = {}
    for word in words[4:]:
        key, _, value = word.partition("=")
        if key.lower() not in ("w", "l", "m") or not value:
            raise NetlistError(f"a MIM line has a word other than w, l and m: {line}")
        try:
            params[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"a MIM parameter is no number: {line}") from None
    if "w" not in params or "l" not in params:
        raise NetlistError(f"a MIM line lacks w or l: {line}")
    units = params.get("m", 1.0)
    if units != int(units) or units < 1:
        raise NetlistError(f"a MIM's m is no whole number: {line}")
    return tuple(sorted((top, bottom))), plate_overlap(params["w"], params["l"]) * units, int(units)


def capacitor_of(words, line):
    if not words or words[0][0] not in "Cc":
        return None
    if len(words) != 4:
        raise NetlistError(f"a capacitor line is not a name, two nets and a value: {line}")
    return words[1], words[2], farads(words[3], line)


def remove(text):
    """Returns the netlist less each MIM's plate overlap, and a report of what was taken where."""
    lines = join_continuations(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends in the netlist")

    # MIMS AND CAPACITORS
    wanted = defaultdict(float)
    units = defaultdict(int)
    capacitors = defaultdict(list)
    before = 0.0
    for index, line in enumerate(lines):
        words = words_of(line)
        mim = mim_of(words, line)
        if mim:
            pair, overlap, count = mim
            wanted[pair] += overlap
            units[pair] += count
            continue
        capacitor = capacitor_of(words, line)
        if capacitor:
            a, b, value = capacitor
            if a != b:
                before += value
                capacitors[tuple(sorted((a, b)))].append((index, value))
    if not wanted:
        raise NetlistError(f"no {MODEL} in the netlist")

    # SUBTRACTION
    # Rounding in the sixth digit of Magic's values may leave a pair slightly short.
    rows = []
    replaced = {}
    for pair in sorted(wanted):
        found = capacitors.get(pair)
        if not found:
            raise NetlistError(f"no capacitor joins {pair[0]} and {pair[1]}, the plates of {mims(units[pair])}")
        held = sum(value for _, value in found)
        if held < wanted[pair] * (1 - 1e-4):
            raise NetlistError(f"{pair[0]} and {pair[1]} hold {held * 1e15:.4g} fF, less than the "
                               f"{wanted[pair] * 1e15:.4g} fF under their {mims(units[pair])}")
        left = max(held - wanted[pair], 0.0)
        first, *others = [index for index, _ in found]
        name = words_of(lines[first])[0]
        replaced[first] = f"{name} {pair[0]} {pair[1]} {left:.6g}" if left > 0 else None
        replaced.update(dict.fromkeys(others))
        rows.append((pair, units[pair], held, wanted[pair], left))

    out = [replaced[index] if index in replaced else line for index, line in enumerate(lines)]
    removed = sum(row[3] for row in rows)
    report = {"before": before, "after": before - removed, "removed": removed, "rows": rows,
              "mims": sum(units.values())}
    return "\n".join(line for line in out if line is not None) + "\n", report


def probe(text):
    """w, l, units, Magic's capacitance between the plates and the overlap taken, for a lone MIM or array."""
    lines = join_continuations(text)
    found = []
    capacitors = defaultdict(float)
    for line in lines:
        words = words_of(line)
        mim = mim_of(words, line)
        if mim:
            found.append((mim, {key: float(value) for key, _, value in (word.partition("=") for word in words[4:])}))
            continue
        capacitor = capacitor_of(words, line)
        if capacitor:
            a, b, value = capacitor
            capacitors[tuple(sorted((a, b)))] += value
    if not found:
        raise NetlistError(f"no {MODEL} in the netlist")
    pairs = {mim[0] for mim, _ in found}
    sizes = {(params["w"], params["l"]) for _, params in found}
    if len(pairs) != 1 or len(sizes) != 1:
        raise NetlistError("a probe holds MIMs of more than one size or pair of plates")
    pair = pairs.pop()
    if pair not in capacitors:
        raise NetlistError(f"no capacitor joins {pair[0]} and {pair[1]}")
    w, l = sizes.pop()
    return w, l, sum(mim[2] for mim, _ in found), capacitors[pair], sum(mim[1] for mim, _ in found)


def mims(count):
    return f"{count} MIM" + "s" * (count != 1)


def summary(name, report):
    lines = [f"{name}: {report['before'] * 1e15:.1f} fF of wiring before and {report['after'] * 1e15:.1f} fF after, "
             f"{report['removed'] * 1e15:.1f} fF taken out under {mims(report['mims'])}"]
    for (a, b), count, held, taken, left in report["rows"]:
        lines.append(f"  {a} {b}: {mims(count)}, {held * 1e15:.3f} fF less {taken * 1e15:.3f} fF leaves {left * 1e15:.3f} fF")
    return "\n".join(lines)


def probe_table(paths):
    lines = ["| probe | w by l | Magic between the plates | w l 84.03 aF/um2 | taken out | left |", "|---|---|---|---|---|---|"]
    for path in paths:
        w, l, units, held, taken = probe(path.read_text())
        size = f"{w:g} by {l:g} um" + f", {units} units" * (units > 1)
        lines.append(f"| {path.stem} | {size} | {held * 1e15:.3f} fF | {AREA_AF_UM2 * w * l * units / 1000:.3f} fF "
                     f"| {taken * 1e15:.3f} fF | {(held - taken) * 1e15:.3f} fF |")
    return "\n".join(lines)


def main(argv):
    if len(argv) > 2 and argv[1] == "--probe":
        paths = [Path(arg) for arg in argv[2:]]
        if missing := [str(path) for path in paths if not path.is_file()]:
            raise SystemExit(f"error: {', '.join(missing)} missing")
        try:
            print(probe_table(paths))
        except NetlistError as error:
            raise SystemExit(f"error: {error}")
        return
    if len(argv) != 3:
        raise SystemExit("usage: mim_overlap.py EXTRACTED.spice OUT.spice, or mim_overlap.py --probe LONE.spice ...")
    source = Path(argv[1])
    if not source.is_file():
        raise SystemExit(f"error: {source} is missing")
    try:
        text, report = remove(source.read_text())
    except NetlistError as error:
        raise SystemExit(f"error: {source}: {error}")
    header = f"* {source.name} less the metal3-metal4 overlap under each MIM, by scripts/mim_overlap.py (generated)\n"
    Path(argv[2]).write_text(header + text)
    print(summary(argv[2], report))


if __name__ == "__main__":
    main(sys.argv)
