import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from model_fit import (BlockError, clipping_level, compression_point, first_crossing, fit_odd,  # noqa: E402
                       fit_one_pole, fit_tia, iip3_volts, im3_intercept, mixer_conductance, need, read_blocks,
                       read_tagged, tia_transfer)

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


def tia_points(limit_pos=0.49, limit_neg=0.46, knee=12.0, soft=0.3, offset=2e-3, zt0=5000.0):
    # output against input current, 6 uA steps to +/-150 uA as the TIA sweep prints them
    return [(i * 1e-6, tia_transfer(offset + zt0 * i * 1e-6, limit_pos, limit_neg, knee, soft))
            for i in range(-150, 151, 6)]


class TiaTransfer(unittest.TestCase):
    def test_known_transfer(self):
        fitted = fit_tia(tia_points(), 5000.0)
        self.assertAlmostEqual(fitted["limit_pos_v"], 0.49, delta=2e-3)
        self.assertAlmostEqual(fitted["limit_neg_v"], 0.46, delta=2e-3)
        self.assertAlmostEqual(fitted["knee"], 12.0, delta=1.0)
        self.assertAlmostEqual(fitted["soft_per_v2"], 0.3, delta=0.05)
        self.assertAlmostEqual(fitted["gain"], 1.0, delta=1e-3)
        self.assertAlmostEqual(fitted["offset_v"], 2e-3, delta=1e-4)

    def test_sides_follow_the_sign(self):
        fitted = fit_tia(tia_points(limit_pos=0.46, limit_neg=0.49), 5000.0)
        self.assertAlmostEqual(fitted["limit_pos_v"], 0.46, delta=2e-3)
        self.assertAlmostEqual(fitted["limit_neg_v"], 0.49, delta=2e-3)

    def test_transfer_shape(self):
        # well inside the limit the output is the linear one less the third-order term
        self.assertAlmostEqual(tia_transfer(0.1, 0.5, 0.5, 10.0, 0.4), 0.1 * (1 - 0.4 * 0.01 / 20), delta=1e-7)
        self.assertAlmostEqual(tia_transfer(5.0, 0.5, 0.3, 10.0, 0.4), 0.5, delta=0.01)
        self.assertAlmostEqual(tia_transfer(-5.0, 0.5, 0.3, 10.0, 0.4), -0.3, delta=0.01)

    def test_swapped_sign_fails(self):
        with self.assertRaises(BlockError):
            fit_tia([(-i, v) for i, v in tia_points()], 5000.0)

    def test_wrong_transimpedance_fails(self):
        with self.assertRaises(BlockError):
            fit_tia(tia_points(), 2500.0)

    def test_sweep_short_of_the_limit_fails(self):
        with self.assertRaises(BlockError):
            fit_tia([(i, v) for i, v in tia_points() if abs(i) <= 100e-6], 5000.0)

    def test_too_few_points_fail(self):
        with self.assertRaises(BlockError):
            fit_tia(tia_points()[::5], 5000.0)

    def test_other_shape_fails(self):
        # a transfer that folds back past its peak is not a limiter
        points = [(i, 5000.0 * i * math.exp(-(5000.0 * i / 0.4) ** 2)) for i, _ in tia_points()]
        with self.assertRaises(BlockError):
            fit_tia(points, 5000.0)

    def test_garbled_point_fails(self):
        with self.assertRaises(BlockError):
            read_tagged("tia_point -1.5e-04 -4.94e-01\ntia_point -1.44e-04\n", "tia_point", 2)


class Levels(unittest.TestCase):
    def test_crossing(self):
        self.assertAlmostEqual(first_crossing([(-40, 0.0), (-35, 0.5), (-30, 1.5)], 1.0), -32.5)

    def test_crossing_either_order(self):
        points = [(-40, 0.0), (-35, 0.5), (-30, 1.5), (-25, 3.0)]
        self.assertEqual(first_crossing(points, 1.0), first_crossing(points[::-1], 1.0))

    def test_no_crossing_fails(self):
        with self.assertRaises(BlockError):
            first_crossing([(-40, 0.0), (-30, 0.5)], 1.0)

    def test_start_past_target_fails(self):
        with self.assertRaises(BlockError):
            first_crossing([(-40, 2.0), (-30, 3.0)], 1.0)

    def test_compression(self):
        # gain 40 dB, then 0.5 and 1.5 dB down at -34 and -32 dBm: 1 dB at -33 dBm
        rows = [(level, 10 ** ((level - 10) / 20), 100 * 10 ** ((level - 10 - drop) / 20))
                for level, drop in ((-50, 0.0), (-36, 0.0), (-34, 0.5), (-32, 1.5))]
        self.assertAlmostEqual(compression_point(rows), -33.0, places=6)

    def test_clipping_takes_the_nearer_side(self):
        # the negative side reaches its 0.4 V limit 2 dB before the positive side reaches 0.5 V
        rows = [(level, 0.5 * 10 ** ((level + 30) / 20), -0.5 * 10 ** ((level + 30) / 20)) for level in (-40, -35, -30)]
        self.assertAlmostEqual(clipping_level(rows, 0.5, 0.4), -30 + 20 * math.log10(0.8), places=6)
        self.assertAlmostEqual(clipping_level(rows, 0.4, 0.5), -30 + 20 * math.log10(0.8), places=6)


class Intercept(unittest.TestCase):
    def rows(self, iip3, gain, slope=3.0):
        # product read at the output for tones at -45 and -40 dBm
        rows = []
        for level in (-45.0, -40.0):
            tone = math.sqrt(0.1 * 10 ** (level / 10))
            product_dbm = 3 * level - 2 * iip3 + (slope - 3) * (level + 40)
            rows.append((level, tone, gain * math.sqrt(0.1 * 10 ** (product_dbm / 10))))
        return rows

    def test_known_intercept(self):
        iip3, slope = im3_intercept(self.rows(-5.0, 80.0), 80.0)
        self.assertAlmostEqual(iip3, -5.0, places=6)
        self.assertAlmostEqual(slope, 3.0, places=6)

    def test_either_order(self):
        rows = self.rows(-5.0, 80.0)
        self.assertEqual(im3_intercept(rows, 80.0), im3_intercept(rows[::-1], 80.0))

    def test_gain_refers_to_input(self):
        # the product read through twice the gain seems 6 dB larger, so the intercept is 3 dB lower
        self.assertAlmostEqual(im3_intercept(self.rows(-5.0, 160.0), 80.0)[0], -8.0103, places=3)

    def test_large_signal_fails(self):
        with self.assertRaises(BlockError):
            im3_intercept(self.rows(-5.0, 80.0, slope=5.0), 80.0)

    def test_one_level_fails(self):
        with self.assertRaises(BlockError):
            im3_intercept(self.rows(-5.0, 80.0)[:1], 80.0)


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
