import math
import sys
import os
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402
from sim_figures import FigureError, read_runs  # noqa: E402

CASES = ROOT / "tests" / "cases"
BENCHES = [("s11", "front end"), ("trim", "DAC"), ("comparator", "comparator"), ("power", "whole channel")]
COLD = {"name": "cold_a", "process": "ss", "vdd": 1.62, "temp": -40}
HOT = {"name": "hot_b", "process": "ff", "vdd": 1.62, "temp": 85, "res": "low", "cap": "low"}
ROWS = [
    {"name": "s11", "figure": "s11.s11_max_db", "max": -8, "unit": "dB", "source": "specification"},
    {"name": "trim_range_positive", "figure": "trim.range_pos_mv", "min": 80, "samples": 10,
     "source": "specification"},
    {"name": "trim_range_negative", "figure": "trim.range_neg_mv", "min": 80, "samples": 10,
     "source": "specification"},
    {"name": "half_unit_step", "figure": "trim.half_step_mv", "min": -2.0, "max": -1.0, "source": "project"},
    {"name": "comparator_offset", "figure": "comparator.offset_mv", "max": 4, "statistic": "sigma",
     "source": "specification"},
    {"name": "receive_power", "figure": "power.rx_mw", "max": 17, "corners": ["tt"],
     "source": "specification"},
    {"name": "power_down_current", "figure": "power.pd_ua", "max": 2, "stretch": True, "at": {"temp": 85},
     "source": "specification"},
]


def tabulate_case():
    runs = read_runs((CASES / "crossings_sim.log").read_text(), {bench for bench, _ in BENCHES})
    return crossings.tabulate(runs, ROWS, [COLD, HOT], BENCHES)


class Judging(unittest.TestCase):
    def test_bounds(self):
        lower = {"name": "range", "min": 80}
        upper = {"name": "s11", "max": -8}
        window = {"name": "half", "min": -2.0, "max": -1.0}
        self.assertEqual(crossings.judge(81, lower), "met")
        self.assertEqual(crossings.judge(79, lower), "missed")
        self.assertEqual(crossings.judge(-90, lower), "missed")
        self.assertEqual(crossings.judge(-8.5, upper), "met")
        self.assertEqual(crossings.judge(8.5, upper), "missed")
        self.assertEqual(crossings.judge(-1.5, window), "met")
        self.assertEqual(crossings.judge(-3.0, window), "missed")
        self.assertEqual(crossings.judge(1.5, window), "missed")
        self.assertEqual(crossings.judge(math.nan, lower), "not measured")
        self.assertEqual(crossings.judge(2.6, dict(upper, max=2, stretch=True)), "missed, stretch")

    def test_margin_needs_a_bound(self):
        with self.assertRaises(ValueError):
            crossings.margin(1.0, {"name": "unbounded"})

    def test_worst_in_both_orders(self):
        lower = {"name": "range", "min": 80}
        upper = {"name": "s11", "max": -8}
        window = {"name": "half", "min": -2.0, "max": -1.0}
        for row, entries, expected in (
            (lower, [("a", 91.0), ("b", 84.0)], ("b", 84.0)),
            (upper, [("a", -12.0), ("b", -9.0)], ("b", -9.0)),
            (window, [("a", -1.9), ("b", -1.4)], ("a", -1.9)),
            (window, [("a", -1.6), ("b", -1.05)], ("b", -1.05)),
            (lower, [("a", 91.0), ("b", math.nan)], ("b", math.nan)),
        ):
            for order in (entries, entries[::-1]):
                name, value = crossings.worst(order, row)
                self.assertEqual(name, expected[0])
                self.assertTrue(value == expected[1] or (math.isnan(value) and math.isnan(expected[1])))

    def test_worst_of_nothing_fails(self):
        with self.assertRaises(ValueError):
            crossings.worst([], {"name": "range", "min": 80})

    def test_rows_that_hold_at_a_crossing(self):
        by_name = {row["name"]: row for row in ROWS}
        self.assertIsNone(crossings.applies(by_name["s11"], COLD))
        self.assertIsNone(crossings.applies(by_name["trim_range_positive"], HOT))
        self.assertIn("sigma", crossings.applies(by_name["comparator_offset"], COLD))
        self.assertIn("tt only", crossings.applies(by_name["receive_power"], HOT))
        self.assertIn("85 C", crossings.applies(by_name["power_down_current"], COLD))
        self.assertIsNone(crossings.applies(by_name["power_down_current"], HOT))
        self.assertIn("no limit", crossings.applies({"name": "offset_before_trim", "stretch": True}, HOT))


class Tabulating(unittest.TestCase):
    def test_known_case(self):
        tables, misses, failures, judged = tabulate_case()
        missed = {(name, row["name"]): value for name, row, value, _ in misses}
        self.assertEqual(missed, {
            ("cold_a", "trim_range_negative"): 79.5,
            ("hot_b", "s11"): -7.2,
            ("hot_b", "power_down_current"): 2.6,
        })
        self.assertEqual([(name, bench) for name, bench, _ in failures], [("hot_b", "trim")])
        self.assertIn("out63", failures[0][2])
        self.assertEqual(crossings.worst(judged["s11"][1], judged["s11"][0]), ("hot_b", -7.2))
        self.assertNotIn("comparator_offset", judged)
        self.assertNotIn("receive_power", judged)

    def test_nan_figure_is_not_met(self):
        tables, _, _, _ = tabulate_case()
        line = next(line for line in tables["hot_b"] if line[2] == "offset_mv")
        self.assertEqual(line[3], "nan")
        self.assertTrue(line[6].startswith("reported"))
        nan_row = {"name": "offset_bound", "figure": "comparator.offset_mv", "max": 4, "source": "project"}
        runs = read_runs((CASES / "crossings_sim.log").read_text(), {"comparator"})
        _, misses, _, _ = crossings.tabulate(runs, [nan_row], [HOT], [("comparator", "comparator")])
        self.assertEqual([(name, status) for name, _, _, status in misses], [("hot_b", "not measured")])

    def test_missing_bench_and_figure_fail(self):
        runs = read_runs((CASES / "crossings_sim.log").read_text(), {"s11", "trim"})
        del runs[("s11", "cold_a")]
        runs[("trim", "cold_a")].figures.pop("range_pos_mv")
        _, _, failures, _ = crossings.tabulate(runs, ROWS, [COLD], [("s11", "front end"), ("trim", "DAC")])
        self.assertEqual(sorted((bench, message) for _, bench, message in failures), [
            ("s11", "no report from signoff sim"),
            ("trim", "range_pos_mv was not printed"),
        ])

    def test_garbled_line_is_a_failed_run(self):
        runs = read_runs("trim cold_a temp=-40.0: range_pos_mv=91.5, range_neg_mv\n", {"trim"})
        self.assertTrue(runs[("trim", "cold_a")].error)
        _, _, failures, _ = crossings.tabulate(runs, ROWS, [COLD], [("trim", "DAC")])
        self.assertEqual(len(failures), 1)

    def test_truncated_summary_is_a_failure(self):
        runs = read_runs("trim cold_a temp=-40.0: range_pos_mv=91.5, range_neg_mv=94.0 and 4 more\n", {"trim"})
        self.assertEqual(runs[("trim", "cold_a")].left_out, 4)
        _, _, failures, _ = crossings.tabulate(runs, ROWS, [COLD], [("trim", "DAC")])
        self.assertIn("4 figures left off", failures[0][2])

    def test_two_reports_for_one_run_fail(self):
        text = "s11 cold_a temp=-40.0: s11_max_db=-12.5\ns11 cold_a temp=85.0: s11_max_db=-12.0\n"
        with self.assertRaises(FigureError):
            read_runs(text, {"s11"})

    def test_markdown_lists_every_crossing_and_miss(self):
        tables, misses, failures, judged = tabulate_case()
        record = {"commit": "abc1234", "date": "today", "commands": ["signoff sim x"], "netlist": "schematic"}
        text = crossings.markdown(record, [COLD, HOT], tables, misses, failures, judged)
        self.assertTrue(text.startswith("_Generated by `scripts/crossings.py`"))
        self.assertIn("## cold_a: ss, -40 C, 1.62 V, poly and MIM typical", text)
        self.assertIn("## hot_b: ff, 85 C, 1.62 V, poly and MIM low", text)
        self.assertIn("| cold_a | trim_range_negative | trim.range_neg_mv | 79.5 | at least 80 | missed |", text)


class Files(unittest.TestCase):
    def test_locked_and_project_rows(self):
        rows = crossings.load_rows(ROOT / crossings.LIMITS, ROOT / crossings.PROJECT)
        by_name = {row["name"]: row for row in rows}
        self.assertEqual(by_name["conversion_gain"]["min"], 25)
        self.assertEqual(by_name["conversion_gain"]["source"], "specification")
        self.assertEqual(by_name["half_unit_step"]["source"], "project")

    def test_crossing_corners(self):
        corners = crossings.load_crossings(ROOT / crossings.CONFIG)
        self.assertEqual(len(corners), 7)
        self.assertEqual({corner["temp"] for corner in corners}, {-40, 85})

    def test_missing_or_garbled_file_fails(self):
        with self.assertRaises(FileNotFoundError):
            crossings.load_rows(ROOT / "signoff" / "nothing.toml", ROOT / crossings.PROJECT)
        with tempfile.TemporaryDirectory() as folder:
            garbled = Path(folder) / "garbled.toml"
            garbled.write_text("[[spec]\nname = ")
            with self.assertRaises(tomllib.TOMLDecodeError):
                crossings.load_rows(garbled, ROOT / crossings.PROJECT)
            nameless = Path(folder) / "nameless.toml"
            nameless.write_text('[[spec]]\nfigure = "trim.lsb_mv"\nmax = 4\n')
            with self.assertRaises(ValueError):
                crossings.load_rows(nameless, ROOT / crossings.PROJECT)
            empty = Path(folder) / "empty.toml"
            empty.write_text('include = "signoff/rx_channel.toml"\n')
            with self.assertRaises(ValueError):
                crossings.load_crossings(empty)

    def test_netlist_record(self):
        previous = os.getcwd()
        os.chdir(ROOT)
        try:
            text = crossings.describe_netlists(["Schematic of bias, q_term"])
            self.assertTrue(text.startswith("extracted layout (capacitance only) of rf_core"))
            with self.assertRaises(SystemExit):
                crossings.describe_netlists(["Schematic of bias, rf_core and 2 more"])
            with self.assertRaises(SystemExit):
                crossings.describe_netlists(["garbled line"])
        finally:
            os.chdir(previous)


if __name__ == "__main__":
    unittest.main()
