import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import noise_figure  # noqa: E402
from read_number import Failure  # noqa: E402

CASE = ROOT / "tests" / "cases" / "noise" / "run.log"


class NoiseFactor(unittest.TestCase):
    def test_matched_resistor_at_290_k_is_3_db(self):
        # a 50-ohm source into a 50-ohm load: the load adds as much noise as the source
        factor = noise_figure.noise_factor(2e-18, 1e-18, 290.0)
        self.assertAlmostEqual(10 * math.log10(factor), 3.0103, places=3)

    def test_hot_circuit_refers_the_source_to_290_k(self):
        # at 85 C the same pair is 1 + 358.15/290, not 2
        factor = noise_figure.noise_factor(2e-18, 1e-18, 358.15)
        self.assertAlmostEqual(factor, 2.23500, places=4)

    def test_cold_circuit_reads_lower(self):
        self.assertAlmostEqual(noise_figure.noise_factor(2e-18, 1e-18, 233.15), 1 + 233.15 / 290, places=6)

    def test_total_below_source_fails(self):
        with self.assertRaises(Failure):
            noise_figure.noise_factor(1e-18, 2e-18, 300.0)

    def test_case_file(self):
        result = noise_figure.figures(CASE.read_text())
        self.assertAlmostEqual(result["nf_db"], 10 * math.log10(1 + 358.15 / 290), places=4)
        self.assertAlmostEqual(result["nf_open_db"], 10 * math.log10(1 + 2 * 358.15 / 290), places=4)
        # the aux stages lower the noise here, so their cost is negative
        self.assertLess(result["aux_nf_cost_db"], -1.5)


class Inputs(unittest.TestCase):
    def run_script(self, text):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "run.log"
            if text is not None:
                log.write_text(text)
            return subprocess.run([sys.executable, str(ROOT / "scripts" / "noise_figure.py"), str(log)],
                                  capture_output=True, text=True)

    def test_prints_the_figures(self):
        done = self.run_script(CASE.read_text())
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("nf_db = 3.49", done.stdout)

    def test_missing_log_fails(self):
        self.assertNotEqual(self.run_script(None).returncode, 0)

    def test_missing_figure_fails(self):
        text = CASE.read_text().replace("noise_source_open = 1e-18\n", "")
        self.assertNotEqual(self.run_script(text).returncode, 0)

    def test_garbled_figure_fails(self):
        text = CASE.read_text().replace("noise_total = 2e-18", "noise_total = 2e-1x")
        self.assertNotEqual(self.run_script(text).returncode, 0)


if __name__ == "__main__":
    unittest.main()
