import shutil
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))
import model_levels  # noqa: E402
from read_number import Failure  # noqa: E402


class Amplitudes(unittest.TestCase):
    def test_suffixes(self):
        self.assertAlmostEqual(model_levels.volts("5m"), 5e-3)
        self.assertAlmostEqual(model_levels.volts("800u"), 8e-4)
        self.assertAlmostEqual(model_levels.volts("0.01"), 1e-2)

    def test_level_in_dbm(self):
        # 1 mV available into 50 ohm is -50 dBm
        self.assertAlmostEqual(model_levels.dbm(1e-3), -50.0)

    def test_garbled_amplitude_fails(self):
        for text in ("5 mV", "five", "-1m", "0"):
            with self.assertRaises(Failure):
                model_levels.volts(text)


class Figures(unittest.TestCase):
    def setUp(self):
        self.work = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.work)

    def gain_log(self, text):
        folder = self.work / "spec" / "gain" / "tt_vavail_5m"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)

    def test_transistor_gain(self):
        self.gain_log("ibb_ua = 8.5650e+01\nconv_gain_db = 3.7744291248e+01\n")
        self.assertAlmostEqual(model_levels.transistor_gain(self.work, "tt", "5m"), 37.744291248)

    def test_missing_run_fails(self):
        with self.assertRaises(Failure):
            model_levels.transistor_gain(self.work, "tt", "5m")

    def test_figure_twice_fails(self):
        self.gain_log("conv_gain_db = 37.7\nconv_gain_db = 36.9\n")
        with self.assertRaises(Failure):
            model_levels.transistor_gain(self.work, "tt", "5m")

    def test_garbled_figure_fails(self):
        self.gain_log("conv_gain_db = nan\n")
        with self.assertRaises(Failure):
            model_levels.transistor_gain(self.work, "tt", "5m")

    def test_missing_model_fails(self):
        with self.assertRaises(Failure):
            model_levels.model_gain(self.work, 1e-3)

    def test_difference_is_model_less_transistors(self):
        lines = model_levels.table([("8m", 8e-3, 36.94, 38.29, 37.10)])
        self.assertIn("| +1.35 dB |", lines[-1])
        self.assertIn("| -31.9 dBm |", lines[-1])

    def test_doc_needs_markers(self):
        doc = self.work / "doc.md"
        doc.write_text("# Model against transistors\n")
        with self.assertRaises(Failure):
            model_levels.write(doc, ["table"])
        doc.write_text(f"text\n{model_levels.BEGIN}\nold\n{model_levels.END}\nafter\n")
        model_levels.write(doc, ["new"])
        self.assertEqual(doc.read_text(), f"text\n{model_levels.BEGIN}\nnew\n{model_levels.END}\nafter\n")


if __name__ == "__main__":
    unittest.main()
