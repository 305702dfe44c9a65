import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
from model_fit import BlockError  # noqa: E402

GAIN = (ROOT / "benches" / "gain.sp").read_text()


class GainSplit(unittest.TestCase):
    def test_one_transient_each(self):
        tone, inverted = model_bench.gain_decks(GAIN)
        for deck in (tone, inverted):
            self.assertEqual(deck.count("\ntran "), 1)
            self.assertEqual(deck.count(".include cells.spice"), 1)
            self.assertEqual(deck.count("\nac lin 1 2.44e9"), 1)
            self.assertTrue(deck.endswith(".endc\n.end\n"))
        self.assertIn("alterparam theta = $theta_pos", tone)
        self.assertNotIn("$theta_neg\nreset", tone)
        self.assertIn("alterparam theta = $theta_neg", inverted)
        self.assertNotIn("$theta_pos\nreset", inverted)

    def test_each_prints_its_current(self):
        tone, inverted = model_bench.gain_decks(GAIN)
        self.assertIn('echo "block tone_current_a $ibb_pos"', tone)
        self.assertIn('echo "block tone_current_a $&ibb_neg"', inverted)

    def test_missing_run_fails(self):
        with self.assertRaises(BlockError):
            model_bench.gain_decks(GAIN.replace("* same with the tone inverted", "* second run"))

    def test_runs_out_of_order_fail(self):
        first, rest = GAIN.split("* same with the tone inverted")
        with self.assertRaises(BlockError):
            model_bench.gain_decks(first.replace("* tone advanced by theta", "* moved") + "* same with the tone inverted"
                                   + rest + "\n* tone advanced by theta\n")


if __name__ == "__main__":
    unittest.main()
