import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from model_fit import (BlockError, fit_odd, fit_one_pole, iip3_volts, mixer_conductance,  # noqa: E402
                       need, read_blocks, read_tagged)

CASES = ROOT / "tests" / "cases" / "model"


class OnePole(unittest.TestCase):
    def test_known_pole(self):
        # 5 kohm and 2 MHz, the points as the AC block prints them
        points = [tuple(row) for row in read_tagged((CASES / "zt_points.log").read_text(), "zt_point", 2)]
        zero, pole = fit_one_pole(points)
        self.assertAlmostEqual(zero, 5000.0, delta=1.0)
        self.assertAlmostEqual(pole, 2.0e6, delta=2e3)

    def test_order_does_not_matter(self):
        points = [(f, 5000 / math.sqrt(1 + (f / 2e6) ** 2)) for f in (1e5, 1e6, 4e6)]
        self.assertAlmostEqual(fit_one_pole(points)[1], fit_one_pole(points[::-1])[1], delta=1.0)

    def test_rising_magnitude_fails(self):
        with self.assertRaises(BlockError):
            fit_one_pole([(1e5, 1000.0), (1e6, 2000.0), (4e6, 4000.0)])

    def test_two_poles_fail(self):
        points = [(f, 5000 / (1 + (f / 2e6) ** 2)) for f in (1e5, 1e6, 2e6, 4e6)]
        with self.assertRaises(BlockError):
            fit_one_pole(points)

    def test_too_few_points_fail(self):
        with self.assertRaises(BlockError):
            fit_one_pole([(1e5, 5000.0), (1e6, 4472.0)])


class Cubic(unittest.TestCase):
    def test_known_cubic(self):
        # i = 16.6 mS v - 0.12 A/V^3 v^3 on a 10 mV grid
        points = [tuple(row) for row in read_tagged((CASES / "dc_points.log").read_text(), "dc_point", 2)]
        g1, g3 = fit_odd(points, 0.2)
        self.assertAlmostEqual(g1, 16.6e-3, delta=1e-7)
        self.assertAlmostEqual(g3, -0.12, delta=1e-5)
        # 4/3 of g1/|g3| is 0.18444 V^2
        self.assertAlmostEqual(iip3_volts(g1, g3), 0.429470, places=5)

    def test_span_limits_points(self):
        points = [(v / 100, 0.01 * v / 100) for v in range(-40, 41)] + [(0.5, 1.0)]
        g1, g3 = fit_odd(points, 0.4)
        self.assertAlmostEqual(g1, 0.01, places=9)
        self.assertAlmostEqual(g3, 0.0, places=9)

    def test_expanding_term_has_no_intercept(self):
        with self.assertRaises(BlockError):
            iip3_volts(0.01, 0.05)

    def test_no_points_fail(self):
        with self.assertRaises(BlockError):
            fit_odd([(0.0, 0.0), (0.01, 1e-4)], 0.2)


class Conductance(unittest.TestCase):
    def test_load_sign(self):
        # current into bb_ip rises by 2.2 uA as bb_ip - bb_in falls by 1.45 mV: 1.52 mS of load
        self.assertAlmostEqual(mixer_conductance((0.0, 0.0), (2.2e-6, -1.45e-3)), 1.5172e-3, places=7)

    def test_either_order(self):
        self.assertAlmostEqual(mixer_conductance((2.2e-6, -1.45e-3), (0.0, 0.0)), 1.5172e-3, places=7)

    def test_source_fails(self):
        with self.assertRaises(BlockError):
            mixer_conductance((0.0, 0.0), (2.2e-6, 1.45e-3))


class Reading(unittest.TestCase):
    def test_named_values(self):
        values = read_blocks("junk\nblock gm_rf_s 0.0378717\nblock zin_ohm 159.081\n")
        self.assertEqual(need(values, ["gm_rf_s", "zin_ohm"], "rf_ac"), [0.0378717, 159.081])

    def test_missing_value_fails(self):
        with self.assertRaises(BlockError):
            need(read_blocks("block gm_rf_s 0.0378717\n"), ["gm_rf_s", "zin_ohm"], "rf_ac")

    def test_empty_echo_fails(self):
        # ngspice echoes an empty value when the vector was never made
        with self.assertRaises(BlockError):
            read_blocks((CASES / "garbled.log").read_text())

    def test_garbled_number_fails(self):
        with self.assertRaises(BlockError):
            read_tagged("zt_point 1e6 4.5k\n", "zt_point", 2)

    def test_nan_fails(self):
        with self.assertRaises(BlockError):
            read_tagged("dc_point 0.1 nan\n", "dc_point", 2)


if __name__ == "__main__":
    unittest.main()
