import math
import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))
import plots  # noqa: E402

CASE = HERE / "cases" / "plots"


def tone_points(fundamental_offset, im3_offset, powers):
    """Two-tone points on lines of slope 1 and 3 in dB re 1 uA."""
    return [(power, 1e-6 * 10 ** ((power + fundamental_offset) / 20), 1e-6 * 10 ** ((3 * power + im3_offset) / 20))
            for power in powers]


class InterceptTest(unittest.TestCase):
    POWERS = [-60, -55, -50, -45, -40, -35, -30, -25]

    # KNOWN ANSWERS
    def test_crossing_of_ideal_lines(self):
        iip3, fundamental, im3, fitted = plots.intercept(tone_points(20, -40, self.POWERS))
        self.assertAlmostEqual(iip3, 30, places=9)
        self.assertAlmostEqual(fundamental, 20, places=9)
        self.assertAlmostEqual(im3, -40, places=9)
        self.assertEqual(fitted, 4)

    def test_negative_intercept(self):
        iip3, _, _, _ = plots.intercept(tone_points(0, 30, self.POWERS))
        self.assertAlmostEqual(iip3, -15, places=9)

    def test_either_order(self):
        points = tone_points(20, -40, self.POWERS)
        self.assertEqual(plots.intercept(points), plots.intercept(points[::-1]))

    def test_compressed_top_left_out(self):
        points = tone_points(20, -40, self.POWERS)
        points[-1] = (points[-1][0], points[-1][1] / 2, points[-1][2])
        points[-2] = (points[-2][0], points[-2][1] / 1.2, points[-2][2])
        self.assertAlmostEqual(plots.intercept(points)[0], 30, places=9)

    def test_model_sweep(self):
        # the model bench printed 1.209 dBm from its single run at -40.5 dBm
        points = plots.sweep(CASE / "twotone", "twotone_*.log", ["tone_dbm", "fundamental_a", "im3_low_a"])
        self.assertEqual(len(points), 5)
        self.assertAlmostEqual(plots.intercept(points)[0], 1.21, delta=0.05)

    # GARBLED INPUT
    def test_swapped_fundamental_and_product(self):
        points = [(power, im3, fundamental) for power, fundamental, im3 in tone_points(20, -40, self.POWERS)]
        with self.assertRaises(plots.PlotError):
            plots.intercept(points)

    def test_power_read_as_volts(self):
        points = [(10 ** (power / 20), fundamental, im3) for power, fundamental, im3 in tone_points(20, -40, self.POWERS)]
        with self.assertRaises(plots.PlotError):
            plots.intercept(points)

    def test_too_few_points(self):
        with self.assertRaises(plots.PlotError):
            plots.intercept(tone_points(20, -40, self.POWERS[:3]))

    def test_unusable_amplitudes(self):
        for bad in (0.0, -1e-9, math.nan, math.inf):
            points = tone_points(20, -40, self.POWERS)
            points[2] = (points[2][0], points[2][1], bad)
            with self.assertRaises(plots.PlotError):
                plots.intercept(points)

    def test_repeated_level(self):
        points = tone_points(20, -40, self.POWERS)
        points.append(points[0])
        with self.assertRaises(plots.PlotError):
            plots.intercept(points)


class ReadingTest(unittest.TestCase):
    def test_curve(self):
        rows = plots.read_columns(CASE / "s11_wide.txt", 2)
        self.assertEqual(len(rows), 12)
        self.assertEqual(rows[0], [1e8, -0.68617076298])
        self.assertEqual(rows[-1][1], -0.68637248791)

    def test_curve_wrong_width(self):
        with self.assertRaises(plots.PlotError):
            plots.read_columns(CASE / "s11_wide.txt", 6)

    def test_curve_garbled_or_short_or_missing(self):
        for name in ("s11_garbled.txt", "s11_short.txt", "s11_text.txt", "no_such_file.txt"):
            with self.subTest(name), self.assertRaises(plots.PlotError):
                plots.read_columns(CASE / name, 2)

    def test_figures(self):
        values = plots.read_figures(CASE / "twotone" / "twotone_1e-3.log", ["im3_low_a", "tone_dbm"])
        self.assertEqual(values, [1.036758e-10, -50.0])

    def test_figures_missing_or_garbled(self):
        for name in ("twotone_missing.log", "twotone_garbled.log", "twotone_nan.log", "no_such_file.log"):
            with self.subTest(name), self.assertRaises(plots.PlotError):
                plots.read_figures(CASE / name, ["tone_dbm", "fundamental_a", "im3_low_a"])

    def test_sweep_too_short(self):
        with self.assertRaises(plots.PlotError):
            plots.sweep(CASE / "twotone", "twotone_1e-3*.log", ["tone_dbm"])


if __name__ == "__main__":
    unittest.main()
