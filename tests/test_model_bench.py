import sys
import tempfile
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


class GainOfRecord(unittest.TestCase):
    HEADER = "* tt\n.include /kit/tt.spice\n.temp 27\n.param vdd=1.8\n"
    BENCH = ("* conversion gain\n.include $ROOT/spice/channel.spice\nvdd vdd 0 {vdd}\nxrx vdd rf bb_p bb_n\n"
             "+ lo_ip lo_in channel\n.control\ntran 2p 122.95n 0 4p  $ 300 LO periods\nprint conv_gain_db\n.endc\n.end\n")
    CHANNEL = "* channel\n.subckt channel vdd rf bb_p bb_n lo_ip lo_in\nxcore rf lo_ip lo_in bb_p bb_n vdd rf_core\n.ends\n"

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        root = Path(folder.name)
        self.addCleanup(setattr, model_bench, "ROOT", model_bench.ROOT)
        model_bench.ROOT = root
        (root / "benches").mkdir()
        (root / "spice").mkdir()
        self.bench = root / "benches" / "gain.sp"
        self.bench.write_text(self.BENCH)
        (root / "spice" / "channel.spice").write_text(self.CHANNEL)
        spec = root / "build" / "spec"
        self.model, self.gain = spec / "model" / "tt", spec / "gain" / "tt"

        # signoff writes each bench's cells in an order of its own, under a title of its own
        cells = {"rf_core": ".subckt rf_core a b c d e f\nr1 a b 1k\n.ends\n", "bias": "* bias\n.subckt bias c\nr1 c 0 1k\n.ends\n"}
        for run, order in ((self.model, ["rf_core", "bias"]), (self.gain, ["bias", "rf_core"])):
            run.mkdir(parents=True)
            (run / "cells.spice").write_text(f"* The cells of bench {run.parent.name}\n" + "\n".join(cells[name] for name in order))
        (self.model / "header.spice").write_text(self.HEADER)

        # the gain run's deck as signoff writes it: the include read in, continuations joined
        body = [".subckt channel vdd rf bb_p bb_n lo_ip lo_in", "xcore rf lo_ip lo_in bb_p bb_n vdd rf_core", ".ends",
                "vdd vdd 0 {vdd}", "xrx vdd rf bb_p bb_n  lo_ip lo_in channel", ".control", "tran 2p 122.95n 0 4p",
                "print conv_gain_db", ".endc", ".param vdd=1.8"]
        deck = ["* run at tt, 1.8 V, 27 C", *self.HEADER.splitlines()[1:], ".include cells.spice", *body, ".end"]
        (self.gain / "run.sp").write_text("\n".join(deck) + "\n")
        (self.gain / "run.log").write_text("ibb_ua = 1.4284520000e+01\nconv_gain_db = 3.6167351968e+01\n")

    def found(self):
        return model_bench.gain_of_record(self.model, self.bench)

    def edit(self, path, old, new):
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))

    def test_known_answer(self):
        gain, log = self.found()
        self.assertEqual(gain, 36.167351968)
        self.assertEqual(log, self.gain / "run.log")

    def test_no_gain_run(self):
        for name in ("run.log", "run.sp", "cells.spice"):
            with self.subTest(name):
                self.setUp()
                (self.gain / name).unlink()
                self.assertIsNone(self.found())

    def test_other_cells(self):
        for old, new in (("a b 1k", "a b 2k"), (".subckt bias c\nr1 c 0 1k\n.ends\n", "")):
            with self.subTest(new):
                self.setUp()
                self.edit(self.gain / "cells.spice", old, new)
                self.assertIsNone(self.found())

    def test_other_corner(self):
        self.edit(self.gain / "run.sp", ".temp 27", ".temp 85")
        self.assertIsNone(self.found())

    def test_bench_changed_since(self):
        self.edit(self.bench, "tran 2p 122.95n 0 4p", "tran 2p 61n 0 4p")
        self.assertIsNone(self.found())

    def test_included_file_changed_since(self):
        # as a fault's patch to an included file does in the copy that it runs in
        self.edit(self.bench.parent.parent / "spice" / "channel.spice", "rf lo_ip lo_in", "rf lo_in lo_ip")
        self.assertIsNone(self.found())

    def test_included_file_missing(self):
        (self.bench.parent.parent / "spice" / "channel.spice").unlink()
        self.assertIsNone(self.found())

    def test_failed_run(self):
        for line in ("Error: no such vector vamm_ip#branch", "meas tran ip_pos avg i(vamm_ip) failed!",
                     "doAnalyses: TRAN:  Timestep too small", "conv_gain_db = nan", "ibb_ua = 14.3"):
            with self.subTest(line):
                self.setUp()
                (self.gain / "run.log").write_text(line + "\n" + ("conv_gain_db = 36.2\n" if "conv" not in line and "ibb" not in line else ""))
                self.assertIsNone(self.found())


if __name__ == "__main__":
    unittest.main()
