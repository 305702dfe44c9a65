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
def tia_transfer(linear, limit_pos, limit_neg, knee, soft):
    """TIA output for its linear output: u / (1 + soft u^2 + |u/L|^(2 knee))^(1/(2 knee)), where L
    is the limit on u's side. soft sets the third-order term, -soft/(2 knee) per V^2."""
    limit = limit_pos if linear >= 0 else limit_neg
    return linear / (1 + soft * linear * linear + abs(linear / limit) ** (2 * knee)) ** (1 / (2 * knee))


def _polynomial(points, order):
    """Least-squares coefficients c0..c_order of y = sum c_k x^k."""
    matrix = [[sum(x ** (a + b) for x, _ in points) for b in range(order + 1)] for a in range(order + 1)]
    vector = [sum(y * x ** a for x, y in points) for a in range(order + 1)]
    return _solve(matrix, vector)


def _simplex(cost, start, steps, rounds=3000):
    """Nelder-Mead minimum of cost from start, with the given first steps."""
    points = [list(start)] + [[value + (step if k == j else 0) for k, value in enumerate(start)]
                              for j, step in enumerate(steps)]
    costs = [cost(point) for point in points]
    for _ in range(rounds):
        order = sorted(range(len(points)), key=costs.__getitem__)
        points, costs = [points[k] for k in order], [costs[k] for k in order]
        if costs[-1] - costs[0] <= 1e-15 * (1 + abs(costs[0])):
            break
        centre = [sum(column) / (len(points) - 1) for column in zip(*points[:-1])]
        worst = points[-1]
        reflected = [c + (c - w) for c, w in zip(centre, worst)]
        value = cost(reflected)
        if value < costs[0]:
            expanded = [c + 2 * (c - w) for c, w in zip(centre, worst)]
            wider = cost(expanded)
            points[-1], costs[-1] = (expanded, wider) if wider < value else (reflected, value)
        elif value < costs[-2]:
            points[-1], costs[-1] = reflected, value
        else:
            inner = [c + 0.5 * (w - c) for c, w in zip(centre, worst)]
            inner_cost = cost(inner)
            if inner_cost < costs[-1]:
                points[-1], costs[-1] = inner, inner_cost
            else:
                best = points[0]
                points = [best] + [[b + 0.5 * (p - b) for b, p in zip(best, point)] for point in points[1:]]
                costs = [costs[0]] + [cost(point) for point in points[1:]]
    return points[min(range(len(points)), key=costs.__getitem__)]


def fit_tia(points, zt0):
    """Limits and shape of the TIA's DC transfer from (input current, differential output) points.

    A cubic fit of the points within half the output range gives the linear output u = v0 + g zt0 i
    and the third-order term c3, and g must lie within 10% of 1. The limits and the knee of
    tia_transfer(u) are then fitted to every point, with soft = -2 knee c3 so that the fitted
    transfer keeps the small-signal third-order term of the sweep."""
    if len(points) < 15:
        raise BlockError(f"the TIA transfer has {len(points)} points, not 15 or more")
    if zt0 <= 0:
        raise BlockError(f"the TIA's transimpedance {zt0} ohm is not positive")
    top = max(v for _, v in points)
    bottom = min(v for _, v in points)
    if top <= 0 or bottom >= 0:
        raise BlockError("the TIA output does not swing to both sides")
    inner = [(zt0 * i, v) for i, v in points if bottom / 2 < v < top / 2]
    if len(inner) < 6:
        raise BlockError(f"the TIA transfer has {len(inner)} points within half its range, not six or more")
    offset, gain, _, cubic = _polynomial(inner, 3)
    if not 0.9 < gain < 1.1:
        raise BlockError(f"the TIA's DC transimpedance is {gain:.3g} times Z_T's, not within 10% of it")
    cubic /= gain ** 3
    linear = [(offset + gain * zt0 * i, v) for i, v in points]
    if max(u for u, _ in linear) < 1.2 * top or min(u for u, _ in linear) > 1.2 * bottom:
        raise BlockError("the current sweep does not drive the TIA 20% past its limit on both sides")

    def shape(theta):
        knee = 1 + math.exp(theta[2])
        return math.exp(theta[0]), math.exp(theta[1]), knee, -2 * knee * cubic

    def cost(theta):
        limit_pos, limit_neg, knee, soft = shape(theta)
        if soft * max(limit_pos, limit_neg) ** 2 <= -0.5:
            return math.inf
        return sum((v - tia_transfer(u, limit_pos, limit_neg, knee, soft)) ** 2 for u, v in linear)

    limit_pos, limit_neg, knee, soft = shape(_simplex(cost, [math.log(top), math.log(-bottom), math.log(3.0)],
                                                      [0.05, 0.05, 0.5]))
    worst = max(abs(v - tia_transfer(u, limit_pos, limit_neg, knee, soft)) for u, v in linear)
    if worst > 0.02 * min(limit_pos, limit_neg):
        raise BlockError(f"the TIA transfer departs {1e3 * worst:.1f} mV from the fitted shape")
    return {"limit_pos_v": limit_pos, "limit_neg_v": limit_neg, "knee": knee, "soft_per_v2": soft,
            "gain": gain, "offset_v": offset, "worst_v": worst}


def first_crossing(points, target):
    """Smallest x at which y rises through target, interpolated linearly, from (x, y) points in any
    order. The first point must lie below target."""
    points = sorted(points)
    if len(points) < 2:
        raise BlockError(f"a crossing needs two points or more, not {len(points)}")
    if points[0][1] >= target:
        raise BlockError(f"the first point, at {points[0][0]}, is already at or past {target}")
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y1 >= target:
            return x0 + (target - y0) * (x1 - x0) / (y1 - y0)
    raise BlockError(f"no point from {points[0][0]} to {points[-1][0]} reaches {target}")


def compression_point(rows):
    """Input level in dBm at which the gain falls 1 dB below the gain at the lowest level, from
    rows of (level dBm, available volts, output volts)."""
    if any(a <= 0 or out <= 0 for _, a, out in rows):
        raise BlockError("a level run has no tone or no output")
    gains = [(level, 20 * math.log10(out / a)) for level, a, out in rows]
    small = min(gains)[1]
    return first_crossing([(level, small - gain) for level, gain in gains], 1.0)


def clipping_level(rows, limit_pos, limit_neg):
    """Input level in dBm at which the TIA's linear output first reaches its limit on either side,
    interpolated in dB, from rows of (level dBm, highest, lowest linear output)."""
    if limit_pos <= 0 or limit_neg <= 0:
        raise BlockError("the TIA limits must be positive magnitudes")
    ratios = []
    for level, high, low in rows:
        ratio = max(high / limit_pos, -low / limit_neg)
        if ratio <= 0:
            raise BlockError(f"the linear output at {level} dBm does not swing about zero")
        ratios.append((level, 20 * math.log10(ratio)))
    return first_crossing(ratios, 0.0)


def im3_intercept(rows, inband_gain):
    """Input intercept in dBm of the product read at the output, referred to the input by the
    in-band gain (output volts per available volt), from rows of (level dBm, available volts per
    tone, product volts); the highest level gives it. Also the product's slope in dB per dB, which
    must lie within 0.2 of 3."""
    if len(rows) < 2:
        raise BlockError(f"the intercept needs two levels, not {len(rows)}")
    if inband_gain <= 0 or any(a <= 0 or product <= 0 for _, a, product in rows):
        raise BlockError("a two-tone run has no tone, no product or no in-band gain")
    (low, _, low_product), (high, tone, product) = min(rows), max(rows)
    if high == low:
        raise BlockError("the two-tone levels are equal")
    slope = 20 * math.log10(product / low_product) / (high - low)
    if abs(slope - 3) > 0.2:
        raise BlockError(f"the product rises {slope:.2f} dB per dB, not 3: the tones are not small signals")
    return high + 10 * math.log10(tone * inband_gain / product), slope
