import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import noise_figure  # noqa: E402
from read_number import Failure  # noqa: E402

CASE = ROOT / "tests" / "cases" / "noise"
FILES = ("run.log", "noise_parts.txt", "noise_parts_open.txt")


def case_texts():
    return [(CASE / name).read_text() for name in FILES]


class NoiseFactor(unittest.TestCase):
    def test_matched_resistor_at_290_k_is_3_db(self):
        # a 50-ohm source into a 50-ohm load: the load adds as much noise as the source
        factor = noise_figure.noise_factor(2e-18, 1e-18, 290.0)
        self.assertAlmostEqual(10 * math.log10(factor), 3.0103, places=3)

    def test_hot_circuit_refers_the_source_to_290_k(self):
        # at 85 C the same pair is 1 + 358.15/290, not 2
        self.assertAlmostEqual(noise_figure.noise_factor(2e-18, 1e-18, 358.15), 2.23500, places=4)

    def test_cold_circuit_reads_lower(self):
        self.assertAlmostEqual(noise_figure.noise_factor(2e-18, 1e-18, 233.15), 1 + 233.15 / 290, places=6)

    def test_matched_6_db_pad_at_85_c(self):
        # the pad passes a quarter of the source's noise power and adds three quarters at T
        self.assertAlmostEqual(noise_figure.noise_factor(1e-18, 0.25e-18, 358.15), 1 + 3 * 358.15 / 290, places=6)

    def test_total_below_source_fails(self):
        with self.assertRaises(Failure):
            noise_figure.noise_factor(1e-18, 2e-18, 300.0)


class CaseFiles(unittest.TestCase):
    def test_known_answer(self):
        result = noise_figure.figures(*case_texts())
        self.assertAlmostEqual(result["nf_db"], 10 * math.log10(1 + 358.15 / 290), places=4)
        self.assertAlmostEqual(result["nf_open_db"], 10 * math.log10(1 + 2 * 358.15 / 290), places=4)
        # the aux stages lower the noise here, so their cost is negative
        self.assertLess(result["aux_nf_cost_db"], -1.5)

    def test_shares_by_block(self):
        result = noise_figure.figures(*case_texts())
        expected = {"source": 50, "tank": 4.5, "transformer": 8, "degeneration": 12.5, "core": 25}
        for block, percent in expected.items():
            self.assertAlmostEqual(result[f"noise_{block}_pct"], percent, places=3)

    def test_thermal_parts_are_not_counted_twice(self):
        powers = noise_figure.device_powers({"onoise_r1": 2.0, "onoise_r1_thermal": 2.0, "onoise_r1_1overf": 0.0})
        self.assertEqual(powers, {"r1": 4.0})


class Inputs(unittest.TestCase):
    def run_script(self, drop=None, change=None):
        with tempfile.TemporaryDirectory() as folder:
            for name in FILES:
                if name != drop:
                    shutil.copy(CASE / name, folder)
            if change:
                name, old, new = change
                path = Path(folder) / name
                path.write_text(path.read_text().replace(old, new))
            return subprocess.run([sys.executable, str(ROOT / "scripts" / "noise_figure.py"), folder],
                                  capture_output=True, text=True)

    def test_prints_the_figures(self):
        done = self.run_script()
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("nf_db = 3.49", done.stdout)

    def test_missing_files_fail(self):
        for name in FILES:
            self.assertNotEqual(self.run_script(drop=name).returncode, 0, name)

    def test_missing_temperature_fails(self):
        self.assertNotEqual(self.run_script(change=("run.log", "temp_c = 85", "")).returncode, 0)

    def test_garbled_density_fails(self):
        done = self.run_script(change=("noise_parts.txt", "onoise_rrf = 1.000000e-09", "onoise_rrf = 1.0x0e-09"))
        self.assertNotEqual(done.returncode, 0)

    def test_missing_block_fails(self):
        done = self.run_script(change=("noise_parts.txt", "onoise_r.xrf.xload.ra1 =", "onoise_r.xrf.xother.ra1 ="))
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
