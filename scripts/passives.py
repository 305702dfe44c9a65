#!/usr/bin/env python3
"""Lumped models of the transformer and the LNA's inductors from their stated geometry.

Each winding is a square spiral of straight metal bars, cut into sections of one half-turn.
Inductance is a Greenhouse sum: the partial self-inductance of every bar plus the mutual
inductance of every pair of parallel bars, each bar split into filaments across its width.
Series resistance is the metal's DC resistance times the one factor per winding that gives
the stated Q at the winding's own port, in the mode it works in, with its capacitances and
the other windings open. Capacitance to substrate, between facing bars and at each crossing
comes from the kit's layer figures and is spread to the two nodes of each section by the bar's
place along it.

    python3 scripts/passives.py spice/passives.toml spice     # writes the two model files
    python3 scripts/passives.py spice/passives.toml --summary # figures at DC resistance
"""
import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

MU0_4PI = 1e-7
UM = 1e-6


class GeometryError(ValueError):
    pass


# BARS AND FILAMENTS
@dataclass
class Bar:
    axis: str          # "x" or "y", the direction of the bar
    start: float       # where the current enters, along the axis (m)
    end: float
    offset: float      # the other in-plane coordinate (m)
    layer: str
    width: float
    section: str = ""
    along: tuple = (0.0, 1.0)   # share of its section's length at the bar's ends

    @property
    def length(self):
        return abs(self.end - self.start)

    @property
    def sign(self):
        return 1.0 if self.end > self.start else -1.0


def self_inductance(length, width, thickness):
    """Partial self-inductance of a straight rectangular bar (Greenhouse)."""
    if length <= 0 or width <= 0 or thickness <= 0:
        raise GeometryError("a bar needs a positive length, width and thickness")
    wt = width + thickness
    return 2 * MU0_4PI * length * (math.log(2 * length / wt) + 0.50049 + wt / (3 * length))


def _g(x, d):
    return x * math.asinh(x / d) - math.hypot(x, d)


def filament_mutual(p1, p2, q1, q2, d):
    """Mutual inductance of two parallel filaments from p1 to p2 and q1 to q2, d apart."""
    d = max(d, 1e-9)
    return MU0_4PI * (_g(p2 - q1, d) + _g(p1 - q2, d) - _g(p2 - q2, d) - _g(p1 - q1, d))


def bar_mutual(a, b, stack, filaments=5):
    """Mutual inductance of two parallel bars, signed by their current directions."""
    if a.axis != b.axis:
        return 0.0
    p1, p2 = sorted((a.start, a.end))
    q1, q2 = sorted((b.start, b.end))
    dz = stack[a.layer]["z"] - stack[b.layer]["z"]
    total = 0.0
    for i in range(filaments):
        ya = a.offset + a.width * ((i + 0.5) / filaments - 0.5)
        for j in range(filaments):
            yb = b.offset + b.width * ((j + 0.5) / filaments - 0.5)
            total += filament_mutual(p1, p2, q1, q2, math.hypot(ya - yb, dz))
    return a.sign * b.sign * total / filaments ** 2


# WINDINGS
def half_turn(half_side, side, layer, width):
    """The three bars of one half of a square ring, counter-clockwise between the axis crossings."""
    a = half_side
    if side == "left":
        return [Bar("x", 0, -a, a, layer, width), Bar("y", a, -a, -a, layer, width),
                Bar("x", -a, 0, -a, layer, width)]
    return [Bar("x", 0, a, -a, layer, width), Bar("y", -a, a, a, layer, width),
            Bar("x", a, 0, a, layer, width)]


def symmetric_winding(rings, layer, width):
    """Half-turns of a centre-tapped symmetric spiral, counter-clockwise from port p to port n.

    Rings are centreline half-sides from the outside in. The p half takes the left half of
    the outer ring, crosses to the right half of the next ring, and so on to the centre tap
    on the axis of the inner ring; the n half is its mirror image, walked from the centre tap
    outward so that the whole winding keeps one sense.
    """
    p_half, n_half = [], []
    for k, a in enumerate(rings):
        p_side = "left" if k % 2 == 0 else "right"
        p_half.append(half_turn(a, p_side, layer, width))
        n_half.append(half_turn(a, "right" if p_side == "left" else "left", layer, width))
    return p_half, n_half[::-1]


def ring_turns(rings, layer, width):
    """Half-turns of a single-ended spiral, each ring from the top of the axis, so it starts beside the p half."""
    turns = []
    for a in rings:
        turns.append(half_turn(a, "left", layer, width))
        turns.append(half_turn(a, "right", layer, width))
    return turns


@dataclass
class Section:
    name: str
    winding: str
    first: str
    last: str
    bars: list
    jogs: int = 0      # crossings to the next ring, each run on the layer below

    def __post_init__(self):
        total = sum(bar.length for bar in self.bars)
        walked = 0.0
        for bar in self.bars:
            bar.section = self.name
            bar.along = (walked / total, (walked + bar.length) / total)
            walked += bar.length


def chain(winding, prefix, turns, first, last, named=None, jog_every=1):
    """Sections of one half-turn each, joined in series from node first to node last; gives the nodes too."""
    named = named or {}
    nodes = [first] + [named.get(k, f"{prefix}{k}") for k in range(1, len(turns))] + [last]
    sections = [Section(f"{prefix}{k + 1}", winding, nodes[k], nodes[k + 1], bars,
                        1 if k > 0 and k % jog_every == 0 else 0)
                for k, bars in enumerate(turns)]
    return sections, nodes


# CROSSINGS
@dataclass
class Crossing:
    upper: list        # (node, share) of the bar that passes over
    lower: list        # (node, share) of the underpass
    width: float       # both bars are as wide as the winding


def ring_points(p_nodes, n_nodes, ring, rings):
    """Nodes of a symmetric winding's ring where it meets the axis, top and bottom.

    The p half takes the left half of even rings (top to bottom) and the right half of odd
    rings (bottom to top); the n half, walked from the centre tap, the other half.
    """
    k, j = ring, rings - 1 - ring
    if k % 2 == 0:
        return {"top": [p_nodes[k], n_nodes[j + 1]], "bottom": [p_nodes[k + 1], n_nodes[j]]}
    return {"top": [p_nodes[k + 1], n_nodes[j]], "bottom": [p_nodes[k], n_nodes[j + 1]]}


def even_shares(nodes):
    return [(node, 1 / len(nodes)) for node in nodes]


def winding_crossings(p_nodes, n_nodes, rings, width, others=()):
    """Crossings of a symmetric winding: its own jogs from ring to ring, and the centre-tap lead.

    The jogs from ring k to ring k + 1 cross each other at the bottom of the axis for even k
    and at the top for odd k. The centre-tap lead leaves the inner ring across every outer
    ring on the side where the tap sits. others holds rings of another winding, each as
    (slot between which two of these rings, its points), that the jogs and the lead cross too.
    """
    crossings = []
    for k in range(rings - 1):
        side = "bottom" if k % 2 == 0 else "top"
        jog_p, jog_n = p_nodes[k + 1], n_nodes[rings - 1 - k]
        crossings.append(Crossing([(jog_p, 1.0)], [(jog_n, 1.0)], width))
        for between, points in others:
            if between == k:
                crossings.append(Crossing([(jog_p, 1.0)], even_shares(points[side]), width))
                crossings.append(Crossing([(jog_n, 1.0)], even_shares(points[side]), width))
    tap_side = "bottom" if (rings - 1) % 2 == 0 else "top"
    tap = p_nodes[rings]
    for k in range(rings - 1):
        crossings.append(Crossing(even_shares(ring_points(p_nodes, n_nodes, k, rings)[tap_side]),
                                  [(tap, 1.0)], width))
    for _, points in others:
        crossings.append(Crossing(even_shares(points[tap_side]), [(tap, 1.0)], width))
    return crossings


# GEOMETRY OF EACH MODEL
def ring_positions(outer, width, space, count):
    return [(outer / 2 - width / 2 - k * (width + space)) * UM for k in range(count)]


def transformer_sections(spec):
    secondary, primary = spec["secondary"], spec["primary"]
    turns = secondary["turns"]
    if spec["order"].count("s") != turns or set(spec["order"]) - {"s", "p"}:
        raise GeometryError("the ring order must hold every secondary turn, as s, and the primary's, as p")

    # both windings share one layer; rings from the outside in
    sec_rings, prim_rings, edge = [], [], secondary["outer"] / 2
    for ring in spec["order"]:
        width = secondary["width"] if ring == "s" else primary["width"]
        centre = edge - width / 2
        (sec_rings if ring == "s" else prim_rings).append(centre * UM)
        edge = centre - width / 2 - secondary["space"]
    tap = spec["tap_half_turns"]
    if not 0 < tap < turns:
        raise GeometryError(f"the tap must lie inside the p half, 1 to {turns - 1} half-turns from the centre tap")
    p_half, n_half = symmetric_winding(sec_rings, secondary["layer"], secondary["width"] * UM)
    prim, q_nodes = chain("primary", "q", ring_turns(prim_rings, primary["layer"], primary["width"] * UM),
                          "prim", "0", jog_every=2)
    p_sections, p_nodes = chain("secondary", "p", p_half, "sec_p", "sec_ct", named={turns - tap: "tap"})
    n_sections, n_nodes = chain("secondary", "n", n_half, "sec_ct", "sec_n")
    # each primary ring lies between two secondary rings; its ports sit at the top of the axis
    slots = [slot for slot, ring in enumerate(spec["order"]) if ring == "s"]
    others = []
    for r, slot in enumerate(slot for slot, ring in enumerate(spec["order"]) if ring == "p"):
        between = sum(1 for s_slot in slots if s_slot < slot) - 1
        points = {"top": [q_nodes[2 * r], q_nodes[2 * r + 2]], "bottom": [q_nodes[2 * r + 1]]}
        others.append((between, points))
    width = min(secondary["width"], primary["width"]) * UM
    crossings = winding_crossings(p_nodes, n_nodes, turns, width, others)
    return prim + p_sections + n_sections, crossings


def inductor_sections(spec):
    rings = ring_positions(spec["outer"], spec["width"], spec["space"], spec["turns"])
    a_half, b_half = symmetric_winding(rings, spec["layer"], spec["width"] * UM)
    a_sections, a_nodes = chain("winding", "a", a_half, "a", "ct")
    b_sections, b_nodes = chain("winding", "b", b_half, "ct", "b")
    return a_sections + b_sections, winding_crossings(a_nodes, b_nodes, spec["turns"], spec["width"] * UM)


# INDUCTANCE AND RESISTANCE
def inductance_matrix(sections, stack):
    bars = [bar for section in sections for bar in section.bars]
    matrix = {(a.name, b.name): 0.0 for a in sections for b in sections}
    for i, bar in enumerate(bars):
        matrix[bar.section, bar.section] += self_inductance(bar.length, bar.width, stack[bar.layer]["thickness"])
        for other in bars[i + 1:]:
            mutual = bar_mutual(bar, other, stack)
            matrix[bar.section, other.section] += mutual
            matrix[other.section, bar.section] += mutual
    return matrix


def dc_resistance(section, stack, under, space):
    ohms = sum(stack[bar.layer]["sheet"] * bar.length / bar.width for bar in section.bars)
    width = section.bars[0].width
    # a crossing to the next ring runs about two pitches on the layer below
    return ohms + section.jogs * stack[under]["sheet"] * 2 * (width + space) / width


# CAPACITANCE
def _share(bar, position):
    t = (position - bar.start) / (bar.end - bar.start)
    return bar.along[0] + t * (bar.along[1] - bar.along[0])


def _join(caps, shares_a, shares_b, farads):
    """Adds farads between two sets of (node, share), each pair by the product of its shares."""
    for node_a, weight_a in shares_a:
        for node_b, weight_b in shares_b:
            if node_a != node_b and weight_a * weight_b > 0:
                key = tuple(sorted((node_a, node_b)))
                caps[key] = caps.get(key, 0.0) + farads * weight_a * weight_b


def _spread(caps, nodes, bar_a, bar_b, lo, hi, farads, points=4):
    """Adds a capacitance spread along two bars (or one bar and the substrate) to their section nodes."""
    for k in range(points):
        position = lo + (hi - lo) * (k + 0.5) / points
        a = _share(bar_a, position)
        first, last = nodes[bar_a.section]
        shares_a = ((first, 1 - a), (last, a))
        if bar_b is None:
            shares_b = (("0", 1.0),)
        else:
            b = _share(bar_b, position)
            first, last = nodes[bar_b.section]
            shares_b = ((first, 1 - b), (last, b))
        _join(caps, shares_a, shares_b, farads / points)


def _between(a, b, bars, lo, hi):
    """True where a bar of the same layer lies between a and b over part of their common span."""
    left, right = sorted((a.offset, b.offset))
    for c in bars:
        if c is a or c is b or c.layer != a.layer or c.axis != a.axis or not left < c.offset < right:
            continue
        c_lo, c_hi = sorted((c.start, c.end))
        if c_lo < hi and c_hi > lo:
            return True
    return False


def crossing_farads(width, figures):
    """A bar over an underpass as wide as itself: plate, and each bar's two edges over the other."""
    return (width * width * figures["area"] + 2 * width * figures["upper_edge"]
            + 2 * width * figures["lower_edge"])


def capacitances(sections, stack, crossings=(), figures=None):
    caps = {}
    for crossing in crossings:
        _join(caps, crossing.upper, crossing.lower, crossing_farads(crossing.width, figures))
    nodes = {section.name: (section.first, section.last) for section in sections}
    bars = [bar for section in sections for bar in section.bars]
    shielded = [0.0] * len(bars)
    for i, a in enumerate(bars):
        for j in range(i + 1, len(bars)):
            b = bars[j]
            if a.axis != b.axis:
                continue
            lo = max(min(a.start, a.end), min(b.start, b.end))
            hi = min(max(a.start, a.end), max(b.start, b.end))
            if hi <= lo:
                continue
            if a.layer == b.layer:
                gap = abs(a.offset - b.offset) - (a.width + b.width) / 2
                if gap <= 0 or _between(a, b, bars, lo, hi):
                    continue
                farads = sum((hi - lo) * side / (gap / UM + offset) for side, offset in stack[a.layer]["side"])
            else:
                across = (min(a.offset + a.width / 2, b.offset + b.width / 2)
                          - max(a.offset - a.width / 2, b.offset - b.width / 2))
                if across <= 0:
                    continue
                upper, lower = (i, j) if stack[a.layer]["z"] > stack[b.layer]["z"] else (j, i)
                over = stack[bars[upper].layer]["over"]
                if bars[lower].layer not in over:
                    raise GeometryError(f"no overlap figure for {bars[upper].layer} over {bars[lower].layer}")
                farads = (hi - lo) * across * over[bars[lower].layer]
                shielded[upper] += (hi - lo) * across
            _spread(caps, nodes, a, b, lo, hi, farads)
    for bar, hidden in zip(bars, shielded):
        layer = stack[bar.layer]
        farads = (bar.length * bar.width - hidden) * layer["area"] + 2 * bar.length * layer["perimeter"]
        _spread(caps, nodes, bar, None, min(bar.start, bar.end), max(bar.start, bar.end), farads)
    return caps


# PORT IMPEDANCE
def solve(nodes, resistors, capacitors, inductors, mutual, drive, frequency):
    """Node voltages of a lumped model driven by currents, by modified nodal analysis."""
    omega = 2 * math.pi * frequency
    index = {node: k for k, node in enumerate(sorted(set(nodes) - {"0"}))}
    size = len(index) + len(inductors)
    matrix = [[0j] * size for _ in range(size)]
    rhs = [0j] * size

    def stamp(a, b, admittance):
        for x, y, value in ((a, a, admittance), (b, b, admittance), (a, b, -admittance), (b, a, -admittance)):
            if x != "0" and y != "0":
                matrix[index[x]][index[y]] += value

    for a, b, ohms in resistors:
        stamp(a, b, 1 / ohms)
    for (a, b), farads in capacitors.items():
        stamp(a, b, 1j * omega * farads)
    for node in index:
        stamp(node, "0", 1e-12)
    names = list(inductors)
    for k, name in enumerate(names):
        row = len(index) + k
        for node, sign in zip(inductors[name], (1, -1)):
            if node != "0":
                matrix[index[node]][row] += sign
                matrix[row][index[node]] += sign
        for m, other in enumerate(names):
            matrix[row][len(index) + m] -= 1j * omega * mutual[name, other]
    for node, amps in drive.items():
        rhs[index[node]] += amps
    voltages = _gauss(matrix, rhs)
    return {node: voltages[k] for node, k in index.items()} | {"0": 0j}


def _gauss(matrix, rhs):
    n = len(rhs)
    a = [row[:] + [rhs[k]] for k, row in enumerate(matrix)]
    for col in range(n):
        pivot = max(range(col, n), key=lambda r: abs(a[r][col]))
        if abs(a[pivot][col]) == 0:
            raise GeometryError("the lumped model is singular")
        a[col], a[pivot] = a[pivot], a[col]
        for r in range(col + 1, n):
            factor = a[r][col] / a[col][col]
            if factor:
                for c in range(col, n + 1):
                    a[r][c] -= factor * a[col][c]
    x = [0j] * n
    for r in range(n - 1, -1, -1):
        x[r] = (a[r][n] - sum(a[r][c] * x[c] for c in range(r + 1, n))) / a[r][r]
    return x


@dataclass
class Model:
    name: str
    ports: list
    sections: list
    inductance: dict
    dc_ohms: dict
    caps: dict
    port_modes: dict                 # winding: (plus node, minus node)
    scale: dict = field(default_factory=dict)

    def windings(self):
        return list(self.port_modes)

    def resistors(self):
        return [(f"{s.name}m", s.last, self.dc_ohms[s.name] * self.scale[s.winding]) for s in self.sections]

    def port_impedance(self, winding, frequency):
        plus, minus = self.port_modes[winding]
        drive = {plus: 1.0} if minus == "0" else {plus: 1.0, minus: -1.0}
        inductors = {s.name: (s.first, f"{s.name}m") for s in self.sections}
        nodes = {node for pair in self.caps for node in pair} | set(self.ports)
        nodes |= {f"{s.name}m" for s in self.sections} | {s.last for s in self.sections}
        volts = solve(nodes, self.resistors(), self.caps, inductors, self.inductance, drive, frequency)
        return volts[plus] - volts[minus]

    def port_q(self, winding, frequency):
        z = self.port_impedance(winding, frequency)
        return z.imag / z.real

    def fit_q(self, target, frequency):
        """Scales each winding's DC resistance so that its port Q is the target."""
        self.scale = {winding: 1.0 for winding in self.windings()}
        for _ in range(3):
            for winding in self.windings():
                self.scale[winding] = 1.0
                q_dc = self.port_q(winding, frequency)
                if q_dc < target:
                    raise GeometryError(f"{self.name}: the {winding} has Q {q_dc:.2f} at its DC resistance, "
                                        f"below {target}, so its metal cannot give that Q")
                low, high = 1.0, 1000.0
                for _ in range(60):
                    self.scale[winding] = math.sqrt(low * high)
                    if self.port_q(winding, frequency) > target:
                        low = self.scale[winding]
                    else:
                        high = self.scale[winding]

    def winding_inductance(self, winding):
        names = [s.name for s in self.sections if s.winding == winding]
        return sum(self.inductance[a, b] for a in names for b in names)


# MODELS FROM THE GEOMETRY FILE
def read_geometry(path):
    try:
        with open(path, "rb") as handle:
            geometry = tomllib.load(handle)
    except FileNotFoundError:
        raise GeometryError(f"{path}: no such geometry file") from None
    except tomllib.TOMLDecodeError as error:
        raise GeometryError(f"{path}: {error}") from None
    for key in ("frequency", "q", "stack", "crossing", "transformer", "lna_load", "lna_deg"):
        if key not in geometry:
            raise GeometryError(f"{path}: no {key}")
    return geometry


def stack_in_si(stack):
    """Layer figures in SI units; a shunted layer is two metals joined along every bar."""
    out = {}
    try:
        for name, layer in stack.items():
            if "shunt" not in layer:
                out[name] = {
                    "z": (layer["height"] + layer["thickness"] / 2) * UM,
                    "thickness": layer["thickness"] * UM,
                    "sheet": layer["sheet_ohm"],
                    "area": layer["area_af_um2"] * 1e-6,
                    "perimeter": layer["perimeter_af_um"] * 1e-12,
                    "side": [(layer["side_af"] * 1e-12, layer["side_offset_um"])],
                    "over": {lower: value * 1e-6 for lower, value in layer.get("over_af_um2", {}).items()},
                }
        for name, layer in stack.items():
            if "shunt" in layer:
                upper, lower = (out[metal] for metal in layer["shunt"])
                bottom = lower["z"] - lower["thickness"] / 2
                top = upper["z"] + upper["thickness"] / 2
                out[name] = {
                    "z": (top + bottom) / 2, "thickness": top - bottom,
                    "sheet": 1 / (1 / upper["sheet"] + 1 / lower["sheet"]),
                    "area": lower["area"], "perimeter": lower["perimeter"],
                    "side": upper["side"] + lower["side"], "over": {},
                }
    except (KeyError, TypeError) as error:
        raise GeometryError(f"a layer of the stack lacks {error}") from None
    return out


def make_model(name, ports, built, stack, under, space, port_modes, figures):
    sections, crossings = built
    for section in sections:
        for bar in section.bars:
            if bar.layer not in stack:
                raise GeometryError(f"{name}: no layer {bar.layer} in the stack")
    if under not in stack:
        raise GeometryError(f"{name}: no layer {under} in the stack")
    ohms = {s.name: dc_resistance(s, stack, under, space) for s in sections}
    return Model(name, ports, sections, inductance_matrix(sections, stack), ohms,
                 capacitances(sections, stack, crossings, figures), port_modes)


def crossing_figures(geometry):
    try:
        crossing = geometry["crossing"]
        return {"area": crossing["area_af_um2"] * 1e-6, "upper_edge": crossing["upper_edge_af_um"] * 1e-12,
                "lower_edge": crossing["lower_edge_af_um"] * 1e-12}
    except KeyError as error:
        raise GeometryError(f"the geometry's crossing figures lack {error}") from None


def with_variant(geometry, name):
    """The geometry with a capacitance variant's layer and crossing figures in place of the typical ones."""
    variants = geometry.get("variant", {})
    if name not in variants:
        raise GeometryError(f"the geometry has no variant {name}")
    changed = {"stack": {layer: dict(figures) for layer, figures in geometry["stack"].items()},
               "crossing": dict(geometry["crossing"])}
    for section, layers in variants[name].items():
        if section == "crossing":
            changed["crossing"].update(layers)
        elif section == "stack":
            for layer, figures in layers.items():
                if layer not in changed["stack"]:
                    raise GeometryError(f"variant {name} names no layer of the stack: {layer}")
                changed["stack"][layer].update(figures)
        else:
            raise GeometryError(f"variant {name} changes {section}, not the stack or the crossings")
    return geometry | changed


def build_variant(geometry, name):
    """Models with a variant's capacitances and the typical models' resistances, so the port Q moves."""
    typical = build_models(geometry)
    models = build_models(with_variant(geometry, name), fit=False)
    for model, reference in zip(models, typical):
        model.dc_ohms = reference.dc_ohms
        model.scale = reference.scale
    return models


def build_models(geometry, fit=True):
    stack = stack_in_si(geometry["stack"])
    figures = crossing_figures(geometry)
    try:
        spec = geometry["transformer"]
        models = [make_model("transformer", ["prim", "sec_p", "tap", "sec_ct", "sec_n"],
                             transformer_sections(spec), stack, spec["secondary"]["under_layer"],
                             spec["secondary"]["space"] * UM,
                             {"primary": ("prim", "0"), "secondary": ("sec_p", "sec_n")}, figures)]
        for name in ("lna_load", "lna_deg"):
            spec = geometry[name]
            models.append(make_model(name, ["ct", "a", "b"], inductor_sections(spec), stack,
                                     spec["under_layer"], spec["space"] * UM, {"winding": ("a", "b")}, figures))
    except KeyError as error:
        raise GeometryError(f"the geometry lacks {error}") from None
    for model in models:
        if fit:
            model.fit_q(geometry["q"], geometry["frequency"])
        else:
            model.scale = {winding: 1.0 for winding in model.windings()}
    return models


# SPICE
def _value(x):
    return f"{x:.6g}"


def spice_lines(model):
    lines = []
    for s in model.sections:
        lines.append(f"l{s.name} {s.first} {s.name}m {_value(model.inductance[s.name, s.name])}")
    for node, last, ohms in model.resistors():
        lines.append(f"r{node[:-1]} {node} {last} {_value(ohms)}")
    names = [s.name for s in model.sections]
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            k = model.inductance[a, b] / math.sqrt(model.inductance[a, a] * model.inductance[b, b])
            lines.append(f"k{a}_{b} l{a} l{b} {k:.6f}")
    for k, ((a, b), farads) in enumerate(sorted(model.caps.items())):
        lines.append(f"c{k + 1} {a} {b} {_value(farads)}")
    return lines


def summary(model, frequency):
    lines = []
    for winding in model.windings():
        ohms = sum(model.dc_ohms[s.name] for s in model.sections if s.winding == winding)
        lines.append(f"{winding}: L {model.winding_inductance(winding) * 1e9:.3f} nH, "
                     f"R_dc {ohms:.3f} ohm, R x {model.scale[winding]:.3f}, "
                     f"port Q {model.port_q(winding, frequency):.3f}")
    if len(model.windings()) == 2:
        first, second = model.windings()
        names = {w: [s.name for s in model.sections if s.winding == w] for w in (first, second)}
        mutual = sum(model.inductance[a, b] for a in names[first] for b in names[second])
        k = mutual / math.sqrt(model.winding_inductance(first) * model.winding_inductance(second))
        lines.append(f"coupling {first} to {second}: {k:.4f}")
    lines.append(f"capacitance: {sum(model.caps.values()) * 1e15:.1f} fF over {len(model.caps)} node pairs")
    return lines


HEADER = """\
* Generated by scripts/passives.py from spice/passives.toml: edit the geometry, not this file.
* Each winding is cut into half-turn sections in series. Inductances and couplings are Greenhouse
* sums over the stated bars (partial self-inductance of each bar, mutual inductance of each pair
* of parallel bars in filaments across their width). Resistances are the metal's DC resistance,
* crossings included, times one factor per winding that gives Q = {q:g} at its own port at
* {frequency:g} Hz with its capacitances, the other windings open. Capacitances to substrate,
* between facing bars and at each crossing are the kit's layer figures, spread to each section's
* nodes by the bar's place.
"""


def write_models(geometry, models, folder):
    frequency = geometry["frequency"]
    by_name = {model.name: model for model in models}
    for filename, names in {"transformer.spice": ["transformer"], "inductors.spice": ["lna_load", "lna_deg"]}.items():
        text = [HEADER.format(q=geometry["q"], frequency=frequency)]
        for name in names:
            model = by_name[name]
            text.append(f"* {name.upper()}")
            text.extend(f"* {line}" for line in summary(model, frequency))
            text.append(f".subckt {name} {' '.join(model.ports)}")
            text.extend(spice_lines(model))
            text.append(f".ends {name}\n")
        (Path(folder) / filename).write_text("\n".join(text))


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("geometry")
    parser.add_argument("folder", nargs="?", help="where the model files go")
    parser.add_argument("--summary", action="store_true", help="figures at DC resistance, no files")
    parser.add_argument("--variant", help="a capacitance variant of the geometry file, with the typical resistances")
    args = parser.parse_args()
    try:
        geometry = read_geometry(args.geometry)
        if args.variant:
            models = build_variant(geometry, args.variant)
        else:
            models = build_models(geometry, fit=not args.summary)
    except GeometryError as error:
        sys.exit(f"error: {error}")
    for model in models:
        print(f"== {model.name}")
        print("\n".join(summary(model, geometry["frequency"])))
    if args.folder and not args.summary:
        write_models(geometry, models, args.folder)
