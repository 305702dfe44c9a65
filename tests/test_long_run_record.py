import contextlib
import io
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))
import long_run_record  # noqa: E402

CASE = HERE / "cases" / "long_run_record"


class LongRunRecordTest(unittest.TestCase):
    def setUp(self):
        self.work = Path(tempfile.mkdtemp())
        for name in ("static", "running", "if", "row"):
            shutil.copytree(CASE / name, self.work / name)
        self.doc = self.work / "doc.md"
        shutil.copy(CASE / "doc.md", self.doc)

    def tearDown(self):
        shutil.rmtree(self.work)

    def record(self, *options, status=0):
        ending = ["--unfinished"] if status is None else ["--status", str(status)]
        argv = [*options, "--command", "signoff sim test", *ending, "--doc", str(self.doc),
                "--commit", "0123abc", "--date", "2000-01-01"]
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            return long_run_record.main(argv)

    def wakeup(self, samples="1", status=0):
        return self.record("wakeup-lo", "--running", str(self.work / "running"), "--static", str(self.work / "static"),
                           "--corners", "tt", "--samples", samples, status=status)

    def gain(self):
        return self.record("gain-if", "--if-run", str(self.work / "if"), "--row-run", str(self.work / "row"))

    def rows(self, start):
        return [[cell.strip() for cell in line.strip("|").split("|")]
                for line in self.doc.read_text().splitlines() if line.startswith(start)]

    # KNOWN ANSWERS
    def test_wakeup_rows(self):
        self.assertEqual(self.wakeup(), 0)
        self.assertEqual(self.rows("| tt |"), [
            ["tt", "nominal", "static", "-0.01", "32", "+1.52", "4.538", "yes", ""],
            ["tt", "nominal", "running", "+40.00", "19", "-1.25", "4.612", "yes", "0.35"],
            ["tt", "sample 1", "static", "+1.14", "31", "-0.58", "4.538", "yes", ""],
            ["tt", "sample 1", "running", "-120.00", "63", "-25.00", "4.700", "no", "0.40"]])

    def test_gain_rows(self):
        self.assertEqual(self.gain(), 0)
        figures = {row[0]: row[1] for row in self.rows("| ")[2:]}
        self.assertEqual(figures["gain at the 1 MHz IF, DFT over 0.5 to 1.5 us"], "37.50 dB")
        self.assertEqual(figures["the same over 0.4 to 1.4 us, less the above"], "-0.002 dB")
        self.assertEqual(figures["IF reading less the specification's method"], "-0.43 dB")

    def test_run_line_and_text_kept(self):
        self.assertEqual(self.wakeup(status=2), 0)
        text = self.doc.read_text()
        self.assertIn("from the runs of commit 0123abc, 2000-01-01, simulated on the drawn core's extraction", text)
        self.assertIn("signoff sim test\n", text)
        self.assertIn("signoff sim exited with status 2 (a run failed or a row was not met).", text)
        self.assertNotIn("old record", text)
        self.assertTrue(text.startswith("# Record\n\nText before the record.\n"))
        self.assertTrue(text.endswith("\nText after the record.\n"))

    def test_unfinished_line(self):
        self.assertEqual(self.wakeup(status=None), 0)
        self.assertIn("Some of these commands had not ended when this record was written.", self.doc.read_text())
        self.assertNotIn("exited with status", self.doc.read_text())

    # MISSING OR GARBLED INPUT
    def assert_fails_untouched(self, run):
        before = self.doc.read_text()
        self.assertEqual(run(), 1)
        self.assertEqual(self.doc.read_text(), before)

    def assert_fails_with_row(self, run, row, reason):
        self.assertEqual(run(), 1)
        self.assertIn("of the runs gave no figure", self.doc.read_text())
        found = self.rows(row)
        self.assertEqual(len(found), 1)
        self.assertIn(reason, found[0][3])

    def test_missing_sample(self):
        self.assert_fails_with_row(lambda: self.wakeup(samples="1,2"), "| tt | sample 2 | running |", "no LO-running run")

    def test_missing_log(self):
        (self.work / "running" / "spec" / "wakeup_lo" / "tt_sample_1" / "run.log").unlink()
        self.assert_fails_with_row(self.wakeup, "| tt | sample 1 | running |", "run.log is missing")

    def test_garbled_figure(self):
        log = self.work / "static" / "spec" / "wakeup" / "tt" / "run.log"
        log.write_text(log.read_text().replace("offset_pre_mv = -1.2e-02", "offset_pre_mv = nan"))
        self.assert_fails_with_row(self.wakeup, "| tt | nominal | static |", "not a finite number")

    def test_code_out_of_range(self):
        log = self.work / "running" / "spec" / "wakeup_lo" / "tt" / "run.log"
        log.write_text(log.read_text().replace("code_final = 1.900000e+01", "code_final = 6.400000e+01"))
        self.assert_fails_with_row(self.wakeup, "| tt | nominal | running |", "not a code from 0 to 63")

    def test_no_run_at_all(self):
        shutil.rmtree(self.work / "running")
        shutil.rmtree(self.work / "static")
        self.assert_fails_untouched(self.wakeup)

    def test_status_or_unfinished(self):
        self.assert_fails_untouched(lambda: self.record("gain-if", "--if-run", str(self.work / "if"), "--row-run",
                                                        str(self.work / "row"), "--unfinished"))

    def test_figure_printed_twice(self):
        log = self.work / "if" / "spec" / "gain_if" / "tt" / "run.log"
        log.write_text(log.read_text() + "gain_if_db = 1\n")
        self.assert_fails_untouched(self.gain)

    def test_mixed_netlists(self):
        (self.work / "row" / "spec" / "gain" / "tt" / "cells.spice").write_text("* The cells of bench gain\n")
        self.assert_fails_untouched(self.gain)

    def test_markers_missing(self):
        self.doc.write_text("# Record\n")
        self.assert_fails_untouched(self.gain)


if __name__ == "__main__":
    unittest.main()
