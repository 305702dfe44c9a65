import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from model_fit import BlockError, lo_coupling, need, offset_spread, read_blocks  # noqa: E402
from running_offset import LO_NAMES, lo_figures, running_offset  # noqa: E402

CASES = ROOT / "tests" / "cases" / "running"

# 2.5 mS between the inputs, -40 nA of self-mixing, 5 kohm, 1 mV static output, -1 mV held
# at the inputs: the mixer adds -40 nA + 2.5 uA, so the output rises 12.3 mV to 13.3 mV.
KNOWN = {"static_v": 1e-3, "input_v": -1e-3, "zt0_ohm": 5000.0,
         "circulating_0_a": -40e-9 - 2.5e-3 * 0.2e-3, "input_0_v": 0.2e-3,
         "circulating_1_a": -40e-9 - 2.5e-3 * -1.0e-3, "input_1_v": -1.0e-3}


class Running(unittest.TestCase):
    def test_known_answer(self):
        figures = running_offset(KNOWN, 0.5e-3)
        self.assertAlmostEqual(figures["g_mix_ms"], 2.5, places=9)
        self.assertAlmostEqual(figures["i_selfmix_na"], -40.0, places=6)
        self.assertAlmostEqual(figures["running_gain"], 13.5, places=9)
        self.assertAlmostEqual(figures["running_mv"], 13.3, places=6)
        self.assertAlmostEqual(figures["offset_running_mv"], 12.8, places=6)

    def test_input_sign(self):
        flipped = dict(KNOWN, input_v=1e-3)
        self.assertAlmostEqual(running_offset(flipped, 0.0)["running_mv"], -11.7, places=6)

    def test_comparator_sign(self):
        self.assertAlmostEqual(running_offset(KNOWN, -0.5e-3)["offset_running_mv"], 13.8, places=6)

    def test_steps_in_either_order(self):
        swapped = dict(KNOWN, circulating_0_a=KNOWN["circulating_1_a"], input_0_v=KNOWN["input_1_v"],
                       circulating_1_a=KNOWN["circulating_0_a"], input_1_v=KNOWN["input_0_v"])
        self.assertEqual([round(value, 12) for value in lo_figures(swapped)],
                         [round(value, 12) for value in lo_figures(KNOWN)])

    def test_source_instead_of_load_fails(self):
        with self.assertRaises(BlockError):
            lo_figures(dict(KNOWN, circulating_1_a=-KNOWN["circulating_1_a"]))

    def test_missing_value_fails(self):
        text = "\n".join(f"block {name} 1e-3" for name in LO_NAMES[:-1])
        with self.assertRaises(BlockError):
            need(read_blocks(text), LO_NAMES, "lo.sp")

    def test_garbled_value_fails(self):
        with self.assertRaises(BlockError):
            read_blocks("block static_v 1.2.3e-3")


class Spread(unittest.TestCase):
    @staticmethod
    def draw(ota, flip, gain=-6.5):
        # output at gain one, preamp balanced where the output equals flip
        output_0, output_1 = -ota, -ota + 5e-3
        return [(ota, output_0, gain * (output_0 - flip)), (ota, output_1, gain * (output_1 - flip))]

    def test_known_sigmas(self):
        draws = [self.draw(ota, flip) for ota, flip in ((1e-3, 2e-3), (-1e-3, -2e-3), (3e-3, 0.0), (-3e-3, 0.0))]
        spread = offset_spread(draws)
        self.assertAlmostEqual(spread["ota_sigma_v"], (20 / 3) ** 0.5 * 1e-3, places=12)
        self.assertAlmostEqual(spread["comp_sigma_v"], (8 / 3) ** 0.5 * 1e-3, places=12)
        self.assertAlmostEqual(spread["comp_mean_v"], 0.0, places=12)

    def test_preamp_gain_sign_does_not_matter(self):
        draws = [self.draw(0.0, flip, gain) for flip, gain in ((1e-3, -6.5), (-1e-3, 6.5))]
        self.assertAlmostEqual(offset_spread(draws)["comp_mean_v"], 0.0, places=12)
        self.assertAlmostEqual(offset_spread(draws)["comp_sigma_v"], 2 ** 0.5 * 1e-3, places=12)

    def test_one_draw_fails(self):
        with self.assertRaises(BlockError):
            offset_spread([self.draw(1e-3, 0.0)])

    def test_short_draw_fails(self):
        with self.assertRaises(BlockError):
            offset_spread([self.draw(1e-3, 0.0), self.draw(1e-3, 0.0)[:1]])

    def test_dead_test_current_fails(self):
        dead = [(1e-3, 2e-3, 3e-3), (1e-3, 2e-3, 3e-3)]
        with self.assertRaises(BlockError):
            offset_spread([self.draw(1e-3, 0.0), dead])


class Coupling(unittest.TestCase):
    LO = ("lo_ip", "lo_in", "lo_qp", "lo_qn")

    def test_known_coupling(self):
        coupling = lo_coupling((CASES / "extracted.spice").read_text(), "rf_core", self.LO)
        self.assertAlmostEqual(coupling[("lo_ip", "lna_p")], 5e-18, delta=1e-24)
        self.assertAlmostEqual(coupling[("lo_in", "lna_n")], 3e-18, delta=1e-24)
        self.assertAlmostEqual(coupling[("lo_qp", "rf_in")], 7e-18, delta=1e-24)
        self.assertNotIn(("lo_ip", "lo_in"), coupling)
        self.assertEqual(len(coupling), 3)

    def test_missing_cell_fails(self):
        with self.assertRaises(BlockError):
            lo_coupling((CASES / "extracted.spice").read_text(), "rf_top", self.LO)

    def test_garbled_capacitor_fails(self):
        with self.assertRaises(BlockError):
            lo_coupling(".subckt rf_core lo_ip lna_p\nCw1 lo_ip lna_p 4x-18\n.ends\n", "rf_core", self.LO)


if __name__ == "__main__":
    unittest.main()
