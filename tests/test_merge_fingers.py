import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def devices(text):
    out = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and "fet_" in words[5]:
            params = dict(word.split("=") for word in words[6:])
            out[tuple(words[1:5])] = {key: float(value) for key, value in params.items()}
    return out


class MergeFingers(unittest.TestCase):
    def test_known_answer(self):
        text, fingers, count = merge_fingers.merge(CASE.read_text())
        self.assertEqual((fingers, count), (5, 2))
        found = devices(text)
        merged = found[("a", "g", "b", "vss")]
        self.assertEqual(merged["w"], 4)
        self.assertEqual(merged["nf"], 4)
        # node a takes 0.3 um2 from every finger whichever way round it was drawn
        self.assertAlmostEqual(merged["ad"], 1.2)
        self.assertAlmostEqual(merged["as"], 0.8)
        self.assertAlmostEqual(merged["pd"], 10.4)
        self.assertAlmostEqual(merged["ps"], 8.8)
        self.assertEqual(found[("a", "g", "vss", "vss")]["nf"], 1)

    def test_other_lines_kept(self):
        text, _, _ = merge_fingers.merge(CASE.read_text())
        for line in ("X5 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "X6 a b vss sky130_fd_pr__res_high_po_1p41 l=3",
                     "C0 a vss 1.5e-15", ".ends"):
            self.assertIn(line, text)

    def test_garbled_or_missing_input_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(CASE.read_text().replace("ad=0.3 pd=2.6 as=0.2 ps=2.2 w=1", "ad=0.3 pd=2.6 w=1", 1))
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(CASE.read_text().replace("w=2 l=0.15", "w=two l=0.15"))
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(CASE.read_text().replace(".ends", ""))
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SystemExit):
                merge_fingers.main(["merge_fingers.py", str(Path(folder) / "none.spice"), str(Path(folder) / "out")])


if __name__ == "__main__":
    unittest.main()
