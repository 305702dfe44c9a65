import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_table as ds  # noqa: E402

CASES = Path("tests/cases/datasheet")


def rows_by_name(text):
    rows = {}
    for line in text.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        rows[cells[0]] = cells
    return rows


class Table(unittest.TestCase):
    def setUp(self):
        self.root = Path.cwd()
        import os
        os.chdir(ROOT)

    def tearDown(self):
        import os
        os.chdir(self.root)

    def build(self, values="values.csv"):
        rows, benches = ds.load_rows(CASES / "config.toml")
        return rows_by_name(ds.table(rows, benches, ds.read_values(CASES / values),
                                     ds.pending_rows(CASES / "pending", "config")))

    def test_worst_of_a_lower_limit(self):
        row = self.build()["gain"]
        self.assertEqual(row[2:5], ["34.9 dB", "ss_hot", "9.9 dB"])
        self.assertEqual(row[5], "extracted")

    def test_worst_of_an_upper_limit_is_the_largest(self):
        # -3.0 mV has more margin than 16.5 mV: the sign is kept, not the magnitude
        row = self.build()["offset"]
        self.assertEqual(row[2:5], ["16.5 mV", "ss_hot_s9", "-1.5 mV"])
        self.assertEqual(row[6], "unmet, pending")
        self.assertEqual(row[5], "schematic")

    def test_window_takes_the_nearer_side(self):
        row = self.build()["step"]
        self.assertEqual(row[1], "-2 to -1 mV")
        self.assertEqual(row[2:5], ["-1.95 mV", "ff_hot", "0.05 mV"])

    def test_either_order(self):
        row = {"name": "offset", "max": 15}
        self.assertEqual(ds.worst(row, [("a", 1.8), ("b", 16.5)]), ("b", 16.5))
        self.assertEqual(ds.worst(row, [("b", 16.5), ("a", 1.8)]), ("b", 16.5))

    def test_reported_row_gives_its_range(self):
        row = self.build()["before"]
        self.assertEqual(row[1:3], ["reported", "-3.3 to 1.5 mV"])

    def test_passive_model_rows_say_so(self):
        self.assertEqual(self.build()["q"][5], "passive models")

    def test_out_of_reach_row(self):
        row = self.build()["aux"]
        self.assertEqual(row[4], "-1.4 dB")
        self.assertEqual(row[6], "unmet, out of reach, pending")

    def test_model_rows_say_model(self):
        self.assertEqual(self.build()["agreement"][5], "model")

    def test_running_bench_is_extracted(self):
        bench = {"name": "running", "command": "python3 scripts/running_offset.py"}
        self.assertEqual(ds.source(bench), "extracted")

    def test_unknown_command_fails(self):
        with self.assertRaises(ds.TableError):
            ds.source({"name": "other", "command": "python3 scripts/other.py"})

    def test_garbled_value_fails(self):
        with self.assertRaises(ds.TableError):
            self.build("garbled.csv")

    def test_missing_figure_fails(self):
        with self.assertRaises(ds.TableError):
            ds.worst({"name": "gain", "min": 25}, [])

    def test_missing_file_fails(self):
        self.assertEqual(ds.main([str(CASES / "config.toml"), str(CASES / "absent.csv")]), 1)


if __name__ == "__main__":
    unittest.main()
