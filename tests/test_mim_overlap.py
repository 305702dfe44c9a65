import contextlib
import io
import re
import sys
import tempfile
import unittest
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import mim_overlap  # noqa: E402

CASES = ROOT / "tests" / "cases" / "mim"
EXTRACTED = ROOT / "build" / "extracted" / "rf_core.spice"
MERGED = ROOT / "build" / "extracted" / "rf_core_merged.spice"
FEMTO = 1e-15


def capacitors(text):
    """Capacitance by sorted pair of nets, in fF, as the tests read it."""
    found = defaultdict(float)
    scale = {"": 1e15, "f": 1.0, "p": 1e3}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0] in "Cc":
            value = re.fullmatch(r"([-+.\deE]+)([fp]?)", words[3])
            found[tuple(sorted(words[1:3]))] += float(value[1]) * scale[value[2]]
    return found


def mims(text):
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 3 and words[3] == "sky130_fd_pr__cap_mim_m3_1":
            params = dict(word.split("=") for word in words[4:])
            found.append((tuple(sorted(words[1:3])), float(params["w"]), float(params["l"])))
    return sorted(found)


def overlap_ff(w, l):
    """84.03 aF/um2 over the metal4 plate, inset 0.195 um a side, and 33.13 aF/um along its edge."""
    a, b = w - 0.39, l - 0.39
    return (84.03 * a * b + 33.13 * 2 * (a + b)) / 1000


class LoneMim(unittest.TestCase):
    def test_known_answer(self):
        # 84.03 * 29.61^2 + 33.13 * 4 * 29.61 aF
        self.assertAlmostEqual(mim_overlap.plate_overlap(30, 30) / FEMTO, 77.597, delta=0.001)
        self.assertAlmostEqual(mim_overlap.plate_overlap(9, 9) / FEMTO, 7.370, delta=0.001)
        self.assertAlmostEqual(mim_overlap.plate_overlap(10, 30), mim_overlap.plate_overlap(30, 10))

    def test_drawn_mim(self):
        text, report = mim_overlap.remove((CASES / "drawn_30_30.spice").read_text())
        found = capacitors(text)
        # Magic's 78.9944 fF less 77.597 fF: the metal4 sidewall to the bottom-plate contact is kept
        self.assertAlmostEqual(found["bottom", "top"], 1.397, delta=0.001)
        self.assertAlmostEqual(found["VSUBS", "top"], 3.12051)
        self.assertAlmostEqual(found["VSUBS", "bottom"], 18.2382)
        self.assertAlmostEqual(report["removed"] / FEMTO, 77.597, delta=0.001)
        self.assertAlmostEqual((report["before"] - report["after"]) / FEMTO, 77.597, delta=0.001)
        self.assertEqual(mims(text), [(("bottom", "top"), 30, 30)])

    def test_plates_alone_leave_nothing(self):
        # Without the bottom-plate contact's metal4 all that Magic finds between the plates is the overlap.
        for name, magic in (("plates_10_10", 9.03405), ("plates_30_30", 77.598)):
            _, report = mim_overlap.remove((CASES / f"{name}.spice").read_text())
            self.assertEqual(len(report["rows"]), 1)
            _, count, held, taken, left = report["rows"][0]
            self.assertAlmostEqual(held / FEMTO, magic)
            self.assertAlmostEqual(taken / FEMTO, magic, delta=0.002)
            self.assertLess(left / FEMTO, 0.002)

    def test_units_in_parallel_add_up(self):
        text, report = mim_overlap.remove((CASES / "drawn_30_30x3.spice").read_text())
        self.assertEqual(report["mims"], 3)
        self.assertAlmostEqual(report["removed"] / FEMTO, 3 * 77.597, delta=0.003)
        self.assertAlmostEqual(capacitors(text)["bottom", "top"], 237.78 - 3 * 77.597, delta=0.003)
        w, l, units, held, taken = mim_overlap.probe((CASES / "drawn_30_30x3.spice").read_text())
        self.assertEqual((w, l, units), (30, 30, 3))
        self.assertAlmostEqual(held / FEMTO, 237.78)
        self.assertAlmostEqual(taken / FEMTO, 3 * 77.597, delta=0.003)

    def test_missing_or_small_plate_capacitor_fails(self):
        text = (CASES / "drawn_30_30.spice").read_text()
        with self.assertRaisesRegex(mim_overlap.NetlistError, "no capacitor joins bottom and top"):
            mim_overlap.remove(text.replace("C0 bottom top 78.9944f\n", ""))
        with self.assertRaisesRegex(mim_overlap.NetlistError, "less than"):
            mim_overlap.remove(text.replace("78.9944f", "39.4972f"))
        with self.assertRaisesRegex(mim_overlap.NetlistError, "no capacitor joins"):
            mim_overlap.probe(text.replace("C0 bottom top 78.9944f\n", ""))

    def test_garbled_or_missing_input_fails(self):
        text = (CASES / "drawn_30_30.spice").read_text()
        for garbled in (text.replace("78.9944f", "78.99.44f"), text.replace("78.9944f", "79fF"),
                        text.replace("C1 top VSUBS 3.12051f", "C1 top 3.12051f"),
                        text.replace(" l=30 w=30", " w=30"), text.replace("l=30", "l=thirty"),
                        text.replace("l=30", "l=30 nf=2"), text.replace("X0 top bottom", "X0 top top"),
                        text.replace("cap_mim_m3_1", "cap_mim_m3_2"), text.replace(".ends", ""),
                        text.replace("X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=30 w=30\n", "")):
            with self.assertRaises(mim_overlap.NetlistError):
                mim_overlap.remove(garbled)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SystemExit), contextlib.redirect_stdout(io.StringIO()):
                mim_overlap.main(["mim_overlap.py", str(Path(folder) / "none.spice"), str(Path(folder) / "out.spice")])
            with self.assertRaises(SystemExit), contextlib.redirect_stdout(io.StringIO()):
                mim_overlap.main(["mim_overlap.py", "--probe", str(Path(folder) / "none.spice")])
            self.assertFalse((Path(folder) / "out.spice").exists())

    def test_main_writes_and_reports(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "out.spice"
            printed = io.StringIO()
            with contextlib.redirect_stdout(printed):
                mim_overlap.main(["mim_overlap.py", str(CASES / "drawn_30_30.spice"), str(out)])
            self.assertIn("100.4 fF of wiring before and 22.8 fF after, 77.6 fF taken out under 1 MIM", printed.getvalue())
            self.assertTrue(out.read_text().startswith("* drawn_30_30.spice less the metal3-metal4 overlap"))
            self.assertAlmostEqual(capacitors(out.read_text())["bottom", "top"], 1.397, delta=0.001)


class Core(unittest.TestCase):
    """The core as built: Magic's extraction through signoff against the netlist that the channel simulates."""

    def setUp(self):
        for path in (EXTRACTED, MERGED):
            if not path.is_file():
                self.fail(f"{path} is missing: run make build first")
        self.magic, self.simulated = EXTRACTED.read_text(), MERGED.read_text()

    def test_mims_kept(self):
        self.assertTrue(mims(self.magic))
        self.assertEqual(mims(self.magic), mims(self.simulated))

    def test_only_the_overlap_is_removed(self):
        wanted = defaultdict(float)
        for pair, w, l in mims(self.magic):
            wanted[pair] += overlap_ff(w, l)
        before, after = capacitors(self.magic), capacitors(self.simulated)
        self.assertLessEqual(set(after), set(before))
        for pair, value in before.items():
            if pair in wanted:
                self.assertAlmostEqual(value - after.get(pair, 0.0), wanted[pair], delta=0.002, msg=pair)
            else:
                self.assertAlmostEqual(after.get(pair, 0.0), value, delta=1e-9, msg=pair)
        wiring = [sum(value for pair, value in found.items() if pair[0] != pair[1]) for found in (before, after)]
        self.assertAlmostEqual(wiring[0] - wiring[1], sum(wanted.values()), delta=0.01)
        self.assertGreater(wiring[1], wiring[0] / 2)


if __name__ == "__main__":
    unittest.main()
