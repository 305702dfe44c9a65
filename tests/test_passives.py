import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import passives  # noqa: E402

CASE = ROOT / "tests" / "cases" / "passives" / "spiral.toml"
UM = 1e-6


def stack():
    return passives.stack_in_si(passives.read_geometry(CASE)["stack"])


def spiral_inductance(turns, outer, width, space, layer="met5"):
    """Greenhouse sum of a plain square spiral, each turn a closed ring."""
    rings = passives.ring_positions(outer, width, space, turns)
    bars = [bar for turn in passives.ring_turns(rings, layer, width * UM) for bar in turn]
    section = passives.Section("s1", "spiral", "a", "b", bars)
    return passives.inductance_matrix([section], stack())["s1", "s1"]


def modified_wheeler(turns, outer, width, space):
    """Square spiral, modified Wheeler expression (K1 = 2.34, K2 = 2.75)."""
    inner = outer - 2 * (turns * width + (turns - 1) * space)
    average, fill = (outer + inner) / 2, (outer - inner) / (outer + inner)
    return 2.34 * 4 * math.pi * 1e-7 * turns ** 2 * average * UM / (1 + 2.75 * fill)


class Inductance(unittest.TestCase):
    def test_parallel_filaments_hand_case(self):
        # two 100 um filaments 10 um apart: 2e-7 l [asinh(l/d) - sqrt(1 + (d/l)^2) + d/l] = 41.86 pH
        mutual = passives.filament_mutual(0, 100 * UM, 0, 100 * UM, 10 * UM)
        self.assertAlmostEqual(mutual * 1e12, 41.86, places=1)

    def test_offset_filaments_hand_case(self):
        # end to end, 100 um each, 10 um apart: 2 M(200) - 2 M(100) over four, by Grover's sums
        whole = passives.filament_mutual(0, 200 * UM, 0, 200 * UM, 10 * UM)
        half = passives.filament_mutual(0, 100 * UM, 0, 100 * UM, 10 * UM)
        apart = passives.filament_mutual(0, 100 * UM, 100 * UM, 200 * UM, 10 * UM)
        self.assertAlmostEqual(apart, (whole - 2 * half) / 2, delta=1e-16)

    def test_opposed_bars_couple_negatively(self):
        layers = stack()
        ahead = passives.Bar("x", 0, 100 * UM, 0, "met5", 10 * UM)
        back = passives.Bar("x", 100 * UM, 0, 20 * UM, "met5", 10 * UM)
        along = passives.Bar("x", 0, 100 * UM, 20 * UM, "met5", 10 * UM)
        self.assertLess(passives.bar_mutual(ahead, back, layers), 0)
        self.assertAlmostEqual(passives.bar_mutual(ahead, back, layers), -passives.bar_mutual(ahead, along, layers))
        across = passives.Bar("y", 0, 100 * UM, 50 * UM, "met5", 10 * UM)
        self.assertEqual(passives.bar_mutual(ahead, across, layers), 0.0)

    def test_spirals_against_modified_wheeler(self):
        # the closed form holds to a few percent for square spirals of two turns or more
        for turns, outer, width, space in ((6, 380, 10, 2), (3, 200, 10, 2), (4, 300, 8, 2), (2, 200, 10, 2)):
            with self.subTest(turns=turns, outer=outer):
                ratio = spiral_inductance(turns, outer, width, space) / modified_wheeler(turns, outer, width, space)
                self.assertLess(abs(ratio - 1), 0.04)

    def test_symmetric_winding_equals_its_spiral(self):
        rings = passives.ring_positions(300, 10, 2, 4)
        p_half, n_half = passives.symmetric_winding(rings, "met5", 10 * UM)
        sections = passives.chain("w", "p", p_half, "a", "ct")[0] + passives.chain("w", "n", n_half, "ct", "b")[0]
        matrix = passives.inductance_matrix(sections, stack())
        whole = sum(matrix.values())
        self.assertAlmostEqual(whole / spiral_inductance(4, 300, 10, 2), 1, places=3)


class Crossings(unittest.TestCase):
    def test_crossing_hand_case(self):
        # 12 um over 12 um: 144 um2 x 84.03 aF/um2 plus 24 um of edge at 70.52 and at 42.64 aF/um
        figures = passives.crossing_figures(passives.read_geometry(CASE))
        self.assertAlmostEqual(passives.crossing_farads(12 * UM, figures) * 1e15, 14.816, places=2)

    def test_each_ring_change_crosses_once(self):
        rings = passives.ring_positions(300, 10, 4, 4)
        p_half, n_half = passives.symmetric_winding(rings, "met5", 10 * UM)
        _, p_nodes = passives.chain("w", "p", p_half, "a", "ct")
        _, n_nodes = passives.chain("w", "n", n_half, "ct", "b")
        crossings = passives.winding_crossings(p_nodes, n_nodes, 4, 10 * UM)
        jogs = [c for c in crossings if len(c.upper) == 1]
        # three ring changes, each joining the p half's node to the n half's at the same place
        self.assertEqual([(c.upper[0][0], c.lower[0][0]) for c in jogs], [("p1", "n3"), ("p2", "n2"), ("p3", "n1")])
        # the centre-tap lead crosses the three outer rings
        self.assertEqual(len(crossings) - len(jogs), 3)
        self.assertTrue(all(c.lower == [("ct", 1.0)] for c in crossings if c not in jogs))


class Models(unittest.TestCase):
    def test_port_q_is_the_stated_q(self):
        geometry = passives.read_geometry(CASE)
        for model in passives.build_models(geometry):
            for winding in model.windings():
                with self.subTest(model=model.name, winding=winding):
                    self.assertAlmostEqual(model.port_q(winding, geometry["frequency"]), 8.0, places=3)
                    # no resistance below the metal's own
                    self.assertGreaterEqual(model.scale[winding], 1.0)

    def test_dot_convention(self):
        geometry = passives.read_geometry(CASE)
        transformer = passives.build_models(geometry)[0]
        primary = [s.name for s in transformer.sections if s.winding == "primary"]
        p_half = [s.name for s in transformer.sections if s.name.startswith("p")]
        n_half = [s.name for s in transformer.sections if s.name.startswith("n")]
        to_p = sum(transformer.inductance[a, b] for a in primary for b in p_half)
        to_n = sum(transformer.inductance[a, b] for a in primary for b in n_half)
        # sec_p follows prim and the walk from sec_p to sec_n keeps one sense, so both halves aid
        self.assertGreater(to_p, 0)
        self.assertGreater(to_n, 0)
        self.assertAlmostEqual(to_p / to_n, 1, places=2)

    def test_emitted_netlist_has_the_script_inductance(self):
        # ngspice reads the written model back; at 10 MHz its reactance is the script's inductance
        geometry = passives.read_geometry(CASE)
        transformer = passives.build_models(geometry)[0]
        with tempfile.TemporaryDirectory() as folder:
            passives.write_models(geometry, passives.build_models(geometry), folder)
            deck = Path(folder) / "l.sp"
            deck.write_text(f"""* inductance check
.include {folder}/transformer.spice
isec sec_n sec_p dc 0 ac 1
x1 prim sec_p tap ct sec_n transformer
rct ct 0 1g
.control
ac lin 1 10e6 10e6
let l_nh = 1e9*imag(v(sec_p) - v(sec_n))/(2*pi*10e6)
echo "l_nh = $&l_nh"
.endc
.end
""")
            done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
        found = [line.split("=")[1] for line in done.stdout.splitlines() if line.startswith("l_nh =")]
        self.assertEqual(len(found), 1, done.stdout + done.stderr)
        expected = transformer.winding_inductance("secondary") * 1e9
        self.assertLess(abs(float(found[0]) / expected - 1), 0.005)

    def test_unreachable_q_fails(self):
        geometry = passives.read_geometry(CASE)
        geometry["transformer"]["secondary"]["layer"] = "met5"
        geometry["transformer"]["secondary"]["turns"] = 6
        geometry["transformer"]["order"] = "spsssss"
        with self.assertRaises(passives.GeometryError):
            passives.build_models(geometry)


class Inputs(unittest.TestCase):
    def run_script(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "geometry.toml"
            if text is not None:
                path.write_text(text)
            return subprocess.run([sys.executable, str(ROOT / "scripts" / "passives.py"), str(path), folder],
                                  capture_output=True, text=True)

    def test_writes_both_models(self):
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, str(ROOT / "scripts" / "passives.py"), str(CASE), folder],
                                  capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertIn(".subckt transformer prim sec_p tap sec_ct sec_n", (Path(folder) / "transformer.spice").read_text())
            inductors = (Path(folder) / "inductors.spice").read_text()
            self.assertIn(".subckt lna_load ct a b", inductors)
            self.assertIn(".subckt lna_deg ct a b", inductors)

    def test_missing_geometry_fails(self):
        self.assertNotEqual(self.run_script(None).returncode, 0)

    def test_garbled_geometry_fails(self):
        self.assertNotEqual(self.run_script(CASE.read_text().replace("outer = 450.0", "outer = 45 0")).returncode, 0)

    def test_missing_key_fails(self):
        done = self.run_script(CASE.read_text().replace("width = 12.0\n", "", 1))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("error:", done.stderr)

    def test_missing_layer_fails(self):
        self.assertNotEqual(self.run_script(CASE.read_text().replace('shunt = ["met5", "met4"]', 'shunt = ["met5", "met2"]')).returncode, 0)


if __name__ == "__main__":
    unittest.main()
