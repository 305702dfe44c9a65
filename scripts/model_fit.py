"""Reading and fitting of the model bench's block runs."""
import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BlockError(Exception):
    """A block run that did not give what the model needs."""


def _number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise BlockError(f"{what}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise BlockError(f"{what}: {text} is not finite")
    return value


def read_tagged(text, tag, columns):
    """Rows of numbers from the lines 'TAG a b ...' that a block deck echoes."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != columns + 1:
            raise BlockError(f"'{line.strip()}' has {len(words) - 1} values, not {columns}")
        rows.append([_number(word, tag) for word in words[1:]])
    return rows


def read_blocks(text):
    """The named values of the lines 'block NAME VALUE'."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "block":
            continue
        if len(words) != 3:
            raise BlockError(f"'{line.strip()}' is not 'block NAME VALUE'")
        values[words[1]] = _number(words[2], words[1])
    return values


def need(values, names, run):
    """The given names from one run, or an error naming the run and what it lacks."""
    missing = [name for name in names if name not in values]
    if missing:
        raise BlockError(f"{run} gave no {', '.join(missing)}")
    return [values[name] for name in names]


def fit_one_pole(points):
    """Zero-frequency magnitude and pole of |Z| = Z0 / sqrt(1 + (f/fp)^2) from (f, |Z|) points.

    1/|Z|^2 is a straight line in f^2, fitted by least squares."""
    if len(points) < 3:
        raise BlockError(f"a one-pole fit needs three points or more, not {len(points)}")
    xs = [f * f for f, _ in points]
    ys = [1.0 / (z * z) for _, z in points]
    count = len(points)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise BlockError("the one-pole fit's frequencies are all equal")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    offset = mean_y - slope * mean_x
    if offset <= 0 or slope <= 0:
        raise BlockError("the transimpedance points do not fall with frequency as one pole does")
    worst = max(abs(z * math.sqrt(offset + slope * f * f) - 1) for f, z in points)
    if worst > 0.02:
        raise BlockError(f"the transimpedance departs {100 * worst:.1f}% from one pole")
    return 1 / math.sqrt(offset), math.sqrt(offset / slope)


def fit_odd(points, span):
    """g1 and g3 of i = g1 v + g3 v^3 + g5 v^5, least squares over |v| <= span."""
    used = [(v, i) for v, i in points if abs(v) <= span * (1 + 1e-9)]
    if len(used) < 5:
        raise BlockError(f"the DC transfer has {len(used)} points within {span} V, not five or more")
    powers = (1, 3, 5)
    matrix = [[sum(v ** (a + b) for v, _ in used) for b in powers] for a in powers]
    vector = [sum(i * v ** a for v, i in used) for a in powers]
    g1, g3, _ = _solve(matrix, vector)
    if g1 == 0:
        raise BlockError("the DC transfer has no linear term")
    return g1, g3


def _solve(matrix, vector):
    size = len(vector)
    rows = [row[:] + [value] for row, value in zip(matrix, vector)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(rows[r][col]))
        if rows[pivot][col] == 0:
            raise BlockError("the DC transfer fit is singular")
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(size):
            if r != col:
                factor = rows[r][col] / rows[col][col]
                rows[r] = [a - factor * b for a, b in zip(rows[r], rows[col])]
    return [rows[r][size] / rows[r][r] for r in range(size)]


def iip3_volts(g1, g3):
    """Amplitude at which the third-order product of i = g1 v + g3 v^3 equals the linear one."""
    if g3 == 0 or g3 / g1 > 0:
        raise BlockError("the third-order term does not compress, so there is no intercept")
    return math.sqrt(4 / 3 * abs(g1 / g3))


def mixer_conductance(before, after):
    """Conductance that the mixer puts between the TIA inputs, from two averages of
    (circulating current into bb_ip, v(bb_ip) - v(bb_in)). A load draws current out of the
    higher input, so the current falls as the voltage rises."""
    (i0, v0), (i1, v1) = before, after
    if v1 == v0:
        raise BlockError("the offset step did not move the TIA inputs")
    conductance = -(i1 - i0) / (v1 - v0)
    if conductance <= 0:
        raise BlockError(f"the mixer's conductance comes out {conductance:.3g} S, not a load")
    return conductance



def _sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def offset_spread(draws):
    """Sigmas and means of the OTA's and comparator's offsets over mismatch draws.

    Each draw is two rows (TIA input voltage, TIA output, preamp output), all differential, 1 uA
    of test current apart. The OTA's offset is the input voltage that it holds; the comparator's
    is the TIA output at which its preamp outputs balance, found on the draw's own preamp gain."""
    if len(draws) < 2:
        raise BlockError(f"a spread needs two draws or more, not {len(draws)}")
    ota, comparator = [], []
    for number, rows in enumerate(draws, 1):
        if len(rows) != 2 or any(len(row) != 3 for row in rows):
            raise BlockError(f"draw {number} gave {len(rows)} points, not two of three values")
        (input_0, output_0, preamp_0), (_, output_1, preamp_1) = rows
        if output_1 == output_0 or preamp_1 == preamp_0:
            raise BlockError(f"draw {number}: the test current moved neither the output nor the preamp")
        ota.append(input_0)
        comparator.append(output_0 - preamp_0 * (output_1 - output_0) / (preamp_1 - preamp_0))
    count = len(draws)
    return {"ota_sigma_v": _sigma(ota), "comp_sigma_v": _sigma(comparator),
            "ota_mean_v": sum(ota) / count, "comp_mean_v": sum(comparator) / count}


def lo_coupling(netlist, cell, lo_nets):
    """Capacitance in farads from each LO line to each other net of one subcircuit, from its
    capacitor lines, keyed (LO line, net)."""
    inside, found, coupling = False, False, {}
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise BlockError(f"'{line.strip()}' is not a capacitor line")
        first, second, farads = words[1], words[2], _number(words[3], words[0])
        for lo, net in ((first, second), (second, first)):
            if lo in lo_nets and net not in lo_nets:
                coupling[(lo, net)] = coupling.get((lo, net), 0.0) + farads
    if not found:
        raise BlockError(f"the netlist has no subcircuit {cell}")
    return coupling
