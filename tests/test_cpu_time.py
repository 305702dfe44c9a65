import re
import subprocess
import sys
import time
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "cpu_time.py"

# one second of CPU in a child of its own
BURN = "import time\nwhile time.process_time() < 1.0:\n    pass\n"
REPORT = re.compile(r"^ci: (.+) used ([\d.]+) CPU minutes \(([\d.]+) s user, ([\d.]+) s system\), limit (\S+)$", re.M)


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True, timeout=60)


class CpuTime(unittest.TestCase):
    def seconds(self, done):
        found = REPORT.search(done.stdout)
        self.assertIsNotNone(found, done.stdout + done.stderr)
        return float(found.group(3)) + float(found.group(4))

    # KNOWN ANSWERS
    def test_one_second_child(self):
        done = run("--limit", "200", "--name", "burn", "--", sys.executable, "-c", BURN)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("ci: burn used 0.0 CPU minutes", done.stdout)
        self.assertTrue(0.9 < self.seconds(done) < 1.5, done.stdout)

    def test_two_grandchildren(self):
        # one waited for by the shell, one left running as an orphan when the shell ends
        shell = f'"{sys.executable}" -c "$0"; "{sys.executable}" -c "$0" & exit 0'
        done = run("--limit", "200", "--name", "burn", "--", "sh", "-c", shell, BURN)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertTrue(1.8 < self.seconds(done) < 3.0, done.stdout)

    # FAILURES
    def test_above_limit_fails(self):
        done = run("--limit", "0.01", "--name", "burn", "--", sys.executable, "-c", BURN)
        self.assertEqual(done.returncode, 1)
        self.assertIn("above the limit", done.stderr)
        self.assertTrue(0.9 < self.seconds(done) < 1.5, done.stdout)

    def test_failed_command_fails(self):
        done = run("--limit", "200", "--", sys.executable, "-c", "raise SystemExit(3)")
        self.assertEqual(done.returncode, 3)
        self.assertIsNotNone(REPORT.search(done.stdout))

    def test_orphan_left_running_fails(self):
        started = time.monotonic()
        done = run("--limit", "200", "--orphan-wait", "1", "--name", "sleep", "--", "sh", "-c", "sleep 60 & exit 0")
        self.assertEqual(done.returncode, 1)
        self.assertIn("still running 1 s after sleep ended", done.stderr)
        self.assertLess(time.monotonic() - started, 20)

    def test_missing_command_fails(self):
        self.assertEqual(run("--limit", "200", "--", "/nonexistent/make").returncode, 2)
        self.assertEqual(run("--limit", "200").returncode, 2)

    def test_garbled_limit_fails(self):
        for limit in ("two hundred", "nan", "-5", ""):
            done = run("--limit", limit, "--", "true")
            self.assertEqual(done.returncode, 2, limit)
            self.assertIsNone(REPORT.search(done.stdout))
        self.assertNotEqual(run("--", "true").returncode, 0)
        self.assertEqual(run("--limit", "200", "--orphan-wait", "soon", "--", "true").returncode, 2)


if __name__ == "__main__":
    unittest.main()
