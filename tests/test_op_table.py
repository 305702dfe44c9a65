import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import op_table  # noqa: E402
from sim_figures import FigureError, read_printed  # noqa: E402

CASE = ROOT / "tests" / "cases" / "op_point_ss_cold.log"


def case_values():
    return read_printed(CASE.read_text())


class KnownAnswer(unittest.TestCase):
    def test_nmos_and_pmos(self):
        points = {point["key"]: point for point in op_table.operating_points(case_values())}
        self.assertEqual(len(points), len(op_table.DEVICES))
        # LNA pair: vgs 0.88002, vth 0.81346, vds 0.57230, vdsat 0.08454, id 1.6095 mA
        self.assertAlmostEqual(points["lna_in_p"]["overdrive"], 0.066558, places=5)
        self.assertAlmostEqual(points["lna_in_p"]["headroom"], 0.487765, places=5)
        self.assertAlmostEqual(points["lna_in_p"]["id"], 1.60946e-3, places=8)
        # OTA pair, a PMOS just below threshold: vgs 1.11452, vth 1.12027
        self.assertAlmostEqual(points["ota_in_p"]["overdrive"], -0.005748, places=5)
        self.assertAlmostEqual(points["ota_in_p"]["headroom"], 0.568871, places=5)
        # OTA tail: vds 0.25855, vdsat 0.10255
        self.assertAlmostEqual(points["ota_tail"]["headroom"], 0.156001, places=5)
        self.assertEqual(op_table.findings(points.values()), [])

    def test_low_headroom_is_a_finding_only_where_saturation_is_needed(self):
        values = case_values()
        values["ota_tail_vds"] = values["ota_tail_vdsat"] + 0.03
        values["mix_on_vds"] = 0.0
        low = op_table.findings(op_table.operating_points(values))
        self.assertEqual([point["key"] for point in low], ["ota_tail"])
        self.assertAlmostEqual(low[0]["headroom"], 0.03, places=9)


class BadInput(unittest.TestCase):
    def test_missing_quantity_fails(self):
        values = case_values()
        del values["dac_sink_n_vdsat"]
        with self.assertRaises(FigureError):
            op_table.operating_points(values)

    def test_pmos_in_the_other_sense_fails(self):
        values = case_values()
        for quantity in op_table.QUANTITIES:
            values[f"ota_tail_{quantity}"] = -values[f"ota_tail_{quantity}"]
        with self.assertRaises(FigureError):
            op_table.operating_points(values)

    def test_garbled_value_fails(self):
        with self.assertRaises(FigureError):
            read_printed("lna_in_p_vgs = 8.80016e-01\nlna_in_p_vth = 8.1e-01x\n")

    def test_nan_fails(self):
        values = case_values()
        values["aux_cs_id"] = float("nan")
        with self.assertRaises(FigureError):
            op_table.operating_points(values)

    def test_empty_log_fails(self):
        with self.assertRaises(FigureError):
            op_table.operating_points(read_printed(""))

    def test_suspect_operating_point_fails(self):
        op_table.check_operating_point(CASE.read_text())
        for note in ("Note: Transient op started", "Warning: source stepping failed"):
            with self.assertRaises(FigureError):
                op_table.check_operating_point(CASE.read_text() + note + "\n")


if __name__ == "__main__":
    unittest.main()
