import re
import subprocess
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
DECK = HERE.parent / "sweeps" / "gain_if.sp"
CASE = HERE / "cases" / "gain_if"
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)


def read_out(circuit):
    """The figures of the gain_if deck's control block run on a circuit of plain sources."""
    control = re.search(r"(?ms)^\.control\b.*?^\.endc\b", DECK.read_text())
    if not control:
        raise AssertionError(f"{DECK} has no control block")
    # Only the step limit changes: the sources need no 6 ps step, and the print step that
    # linearize samples on stays.
    block, count = re.subn(r"(?m)^tran 5p 1\.5u 0 6p$", "tran 5p 1.5u 0 50p", control.group(0))
    if count != 1:
        raise AssertionError(f"{DECK} no longer holds the tran line that this test expects")
    with tempfile.TemporaryDirectory() as work:
        deck = Path(work) / "dft.sp"
        deck.write_text((CASE / circuit).read_text() + block + "\n.end\n")
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=work, timeout=120)
    # signoff voids a run on any ngspice error, and so does this test
    if result.returncode != 0 or re.search(r"(?im)^error", result.stdout + result.stderr):
        raise AssertionError(f"ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return {name: float(value) for name, value in PRINTED.findall(result.stdout)}


class GainIfDftTest(unittest.TestCase):
    def test_known_sine(self):
        figures = read_out("known_sine.spice")
        self.assertAlmostEqual(figures["out_amp_mv"], 7.5, delta=0.01)
        self.assertAlmostEqual(figures["gain_if_db"], 17.501, delta=0.01)
        self.assertAlmostEqual(figures["settle_db"], 0, delta=0.001)
        self.assertAlmostEqual(figures["out_dc_mv"], 50, delta=0.05)

    def test_other_tones_rejected(self):
        figures = read_out("other_tone.spice")
        self.assertLess(figures["out_amp_mv"], 0.01)
        self.assertAlmostEqual(figures["out_dc_mv"], 0, delta=0.05)

    def test_missing_output_fails(self):
        with self.assertRaisesRegex(AssertionError, "ngspice failed"):
            read_out("no_bb_n.spice")


if __name__ == "__main__":
    unittest.main()
