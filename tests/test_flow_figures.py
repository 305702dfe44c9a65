import contextlib
import io
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import flow_figures  # noqa: E402

CASE = ROOT / "tests" / "cases" / "flow"
STAGE = Path("sky130hd", "cal_ctrl", "base")


class FlowFigures(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.work = Path(folder.name) / "flow"
        shutil.copytree(CASE, self.work)
        self.logs = self.work / "logs" / STAGE
        self.reports = self.work / "reports" / STAGE

    def edit(self, path, old, new):
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))

    def fails(self, pattern):
        with self.assertRaisesRegex(flow_figures.Failure, pattern):
            flow_figures.figures(self.work)

    # KNOWN ANSWER
    def test_known_answer(self):
        found = flow_figures.figures(self.work)
        self.assertEqual(list(found), ["route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
                                       "setup_slack_fast_ns", "hold_slack_fast_ns", "core_area_um2",
                                       "design_area_um2"])
        self.assertEqual(found["route_violations"], 2)
        self.assertAlmostEqual(found["setup_slack_slow_ns"], 36.1611)
        self.assertAlmostEqual(found["hold_slack_slow_ns"], 0.9696)
        self.assertAlmostEqual(found["setup_slack_fast_ns"], 38.6490)
        self.assertAlmostEqual(found["hold_slack_fast_ns"], 0.2049)
        self.assertAlmostEqual(found["core_area_um2"], 4504.32)
        self.assertAlmostEqual(found["design_area_um2"], 2367.27)

    def test_negative_slack_keeps_its_sign(self):
        self.edit(self.reports / "6_sta_fast.rpt", "worst slack min 0.2049", "worst slack min -0.0312")
        self.edit(self.logs / "6_report.json", '"finish__timing__hold__ws": 0.193718', '"finish__timing__hold__ws": -0.0312')
        self.assertAlmostEqual(flow_figures.figures(self.work)["hold_slack_fast_ns"], -0.0312)

    def test_printed_lines(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            self.assertEqual(flow_figures.main(["flow_figures.py", str(self.work)]), 0)
        lines = output.getvalue().splitlines()
        self.assertEqual(lines[0], "route_violations = 2")
        self.assertIn("hold_slack_fast_ns = 0.2049", lines)
        self.assertIn("design_area_um2 = 2367.3", lines)

    # WORST OF THE CORNERS
    def test_worst_corner_in_either_order(self):
        slow = self.reports / "6_sta_slow.rpt"
        fast = self.reports / "6_sta_fast.rpt"
        slow_text, fast_text = slow.read_text(), fast.read_text()
        slow.write_text(fast_text.replace("corner fast", "corner slow"))
        fast.write_text(slow_text.replace("corner slow", "corner fast"))
        found = flow_figures.figures(self.work)
        self.assertAlmostEqual(found["setup_slack_slow_ns"], 38.6490)
        self.assertAlmostEqual(found["setup_slack_fast_ns"], 36.1611)
        self.assertAlmostEqual(found["hold_slack_slow_ns"], 0.2049)
        self.assertAlmostEqual(found["hold_slack_fast_ns"], 0.9696)

    def test_flow_worst_must_match_the_worse_corner(self):
        self.edit(self.logs / "6_report.json", '"finish__timing__setup__ws": 36.1611', '"finish__timing__setup__ws": 38.6490')
        self.fails("worst setup slack")
        self.setUp()
        self.edit(self.logs / "6_report.json", '"finish__timing__hold__ws": 0.193718', '"finish__timing__hold__ws": 0.9696')
        self.fails("worst hold slack")

    # ROUTE VIOLATIONS
    def test_route_count_and_report_must_agree(self):
        self.edit(self.logs / "5_2_route.json", '"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 0')
        self.fails("counts 0 route violations but .* lists 2")

    def test_clean_route_reads_zero(self):
        (self.reports / "5_route_drc.rpt").write_text("")
        self.edit(self.logs / "5_2_route.json", '"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 0')
        self.assertEqual(flow_figures.figures(self.work)["route_violations"], 0)

    # MISSING OR GARBLED INPUT
    def test_missing_reports_fail(self):
        for folder, name in (("reports", "6_sta_fast.rpt"), ("reports", "6_sta_slow.rpt"), ("reports", "5_route_drc.rpt"),
                             ("logs", "5_2_route.json"), ("logs", "6_report.json")):
            with self.subTest(name=name):
                self.setUp()
                (self.work / folder / STAGE / name).unlink()
                self.fails(f"{name} is missing")

    def test_report_of_another_corner_fails(self):
        self.edit(self.reports / "6_sta_fast.rpt", "corner fast:", "corner slow:")
        self.fails("does not say that it times the fast corner")

    def test_garbled_slack_fails(self):
        self.edit(self.reports / "6_sta_slow.rpt", "worst slack max 36.1611", "worst slack max 36.16.11")
        self.fails("is not a number")

    def test_infinite_slack_fails(self):
        self.edit(self.reports / "6_sta_slow.rpt", "worst slack min 0.9696", "worst slack min INF")
        self.fails("not a finite number")

    def test_missing_or_repeated_slack_fails(self):
        self.edit(self.reports / "6_sta_slow.rpt", "worst slack min 0.9696\n", "")
        self.fails("no worst min slack")
        self.setUp()
        self.edit(self.reports / "6_sta_fast.rpt", "worst slack min 0.2049\n", "worst slack min 0.2049\nworst slack min 0.3000\n")
        self.fails("worst min slack twice")

    def test_sta_warning_fails(self):
        self.edit(self.reports / "6_sta_slow.rpt", "worst slack max",
                  "Warning: There are 3 unconstrained endpoints.\nworst slack max")
        self.fails("unconstrained endpoints")

    def test_garbled_metrics_fail(self):
        self.edit(self.logs / "6_report.json", '"finish__design__core__area": 4504.32', '"finish__design__core__area": "N/A"')
        self.fails("finish__design__core__area is 'N/A'")
        self.setUp()
        self.edit(self.logs / "6_report.json", '"finish__design__instance__area": 2367.27', '"finish__design__instance__area": 2367.27,')
        self.fails("is not JSON")
        self.setUp()
        self.edit(self.logs / "5_2_route.json", '"detailedroute__route__drc_errors": 2,', "")
        self.fails("has no detailedroute__route__drc_errors")

    def test_main_exits_with_one_line(self):
        (self.reports / "6_sta_fast.rpt").unlink()
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            self.assertEqual(flow_figures.main(["flow_figures.py", str(self.work)]), 1)
        self.assertEqual(output.getvalue(), "")
        self.assertEqual(len(errors.getvalue().splitlines()), 1)
        self.assertTrue(errors.getvalue().startswith("error: "))


if __name__ == "__main__":
    unittest.main()
