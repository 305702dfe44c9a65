import contextlib
import io
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))
import mc_summary  # noqa: E402

CASE = HERE / "cases" / "mc_summary"


class McSummaryTest(unittest.TestCase):
    def setUp(self):
        self.work = Path(tempfile.mkdtemp())
        self.run_dir = self.work / "run"
        shutil.copytree(CASE / "spec", self.run_dir / "spec")
        self.doc = self.work / "doc.md"
        shutil.copy(CASE / "doc.md", self.doc)

    def tearDown(self):
        shutil.rmtree(self.work)

    def summary(self, corners="tt,ss_hot", samples=4, status=0):
        argv = [str(self.run_dir), "--corners", corners, "--samples", str(samples), "--command", "signoff sim test",
                "--status", str(status), "--doc", str(self.doc), "--commit", "0123abc", "--date", "2000-01-01"]
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            return mc_summary.main(argv)

    def row(self, corner):
        rows = [line for line in self.doc.read_text().splitlines() if line.startswith(f"| {corner} |")]
        self.assertEqual(len(rows), 1)
        return [cell.strip() for cell in rows[0].strip("|").split("|")]

    # KNOWN ANSWERS
    def test_worst_positive_last(self):
        self.assertEqual(self.summary(), 0)
        self.assertEqual(self.row("tt"), ["tt", "4", "+1.00", "2.94", "-3.00", "+4.00", "4.00 (sample 4, +4.00)", "2.50", "9.83"])

    def test_worst_negative_first(self):
        self.assertEqual(self.summary(), 0)
        self.assertEqual(self.row("ss_hot"), ["ss_hot", "4", "-0.50", "3.76", "-5.00", "+4.00", "5.00 (sample 1, -5.00)", "2.75", "11.79"])

    def test_run_line_and_text_kept(self):
        self.assertEqual(self.summary(status=1), 0)
        text = self.doc.read_text()
        self.assertIn("Run of `signoff sim test` on commit 0123abc, 2000-01-01, simulated on the schematic.", text)
        self.assertIn("signoff sim exited with status 1 (a run failed or a row was not met).", text)
        self.assertNotIn("old table", text)
        self.assertTrue(text.startswith("# Monte Carlo runs\n\nText before the table.\n"))
        self.assertTrue(text.endswith("\nText after the table.\n"))

    # MISSING OR GARBLED INPUT
    def assert_fails_untouched(self, **options):
        before = self.doc.read_text()
        self.assertEqual(self.summary(**options), 1)
        self.assertEqual(self.doc.read_text(), before)

    def test_missing_log(self):
        (self.run_dir / "spec/wakeup/ss_hot_sample_3/run.log").unlink()
        self.assert_fails_untouched()

    def test_too_few_samples_run(self):
        self.assert_fails_untouched(samples=5)

    def test_missing_corner(self):
        self.assert_fails_untouched(corners="tt,ff_hot")

    def test_garbled_value(self):
        log = self.run_dir / "spec/wakeup/tt_sample_2/run.log"
        log.write_text(log.read_text().replace("-3.0000000000e+00", "failed"))
        self.assert_fails_untouched()

    def test_value_printed_twice(self):
        log = self.run_dir / "spec/wakeup/tt_sample_2/run.log"
        log.write_text(log.read_text() + "offset_signed_mv = 1.0\n")
        self.assert_fails_untouched()

    def test_not_finite(self):
        log = self.run_dir / "spec/wakeup/tt_sample_2/run.log"
        log.write_text(log.read_text().replace("-3.0000000000e+00", "nan"))
        self.assert_fails_untouched()

    def test_missing_values_csv(self):
        (self.run_dir / "spec/values.csv").unlink()
        self.assert_fails_untouched()

    def test_values_csv_disagrees(self):
        table = self.run_dir / "spec/values.csv"
        table.write_text(table.read_text().replace("tt sample 4,4.0,", "tt sample 4,2.0,"))
        self.assert_fails_untouched()

    def test_mixed_netlists(self):
        table = self.run_dir / "spec/values.csv"
        table.write_text(table.read_text().replace("tt sample 1,1.0,mV,schematic", "tt sample 1,1.0,mV,layout"))
        self.assert_fails_untouched()

    def test_extracted_core_named(self):
        for folder in (self.run_dir / "spec/wakeup").iterdir():
            cells = folder / "cells.spice"
            cells.write_text(cells.read_text().replace("* q_term", "* rf_core, extracted by the project\n* q_term", 1))
        self.assertEqual(self.summary(), 0)
        self.assertIn("simulated on the drawn core's extraction and every other cell's schematic", self.doc.read_text())

    def test_schematic_core_named(self):
        self.assertEqual(self.summary(), 0)
        self.assertIn("simulated on the schematic.", self.doc.read_text())

    def test_core_mixed(self):
        cells = self.run_dir / "spec/wakeup/tt_sample_2/cells.spice"
        cells.write_text(cells.read_text().replace("* q_term", "* rf_core, extracted by the project\n* q_term", 1))
        self.assert_fails_untouched()

    def test_missing_cells(self):
        (self.run_dir / "spec/wakeup/ss_hot_sample_3/cells.spice").unlink()
        self.assert_fails_untouched()

    def test_doc_without_markers(self):
        self.doc.write_text("# Monte Carlo runs\n")
        self.assert_fails_untouched()

    def test_one_sample(self):
        self.assert_fails_untouched(samples=1)


if __name__ == "__main__":
    unittest.main()
