"""Tests of the comparator bench's measurement."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).parent
sys.path[:0] = [str(HERE)]
from records_synth import figures  # noqa: E402
POST = HERE.parent / "bench" / "comparator_post.py"
CASES = HERE / "cases"


def run(path):
    print(f"  case: {path.name}")
    return subprocess.run([sys.executable, str(POST), str(path)], capture_output=True, text=True)


class ComparatorPost(unittest.TestCase):
    # Each case has six strobes 62.5 ns apart at +1.2 mV, -1.2 mV, +0.6 V, -1.2 mV, -0.6 V, +1.2 mV,
    # with the output's 50% crossing placed at a known delay after each strobe edge.

    def measure(self, name):
        done = run(CASES / name)
        self.assertEqual(done.returncode, 0, done.stderr)
        return figures(done.stdout)

    def test_negative_slower(self):
        found = self.measure("comparator_negative_slower.dat")
        self.assertAlmostEqual(found["resolve_ns"], 3.0, delta=0.01)
        self.assertAlmostEqual(found["recover_ns"], 5.0, delta=0.01)

    def test_positive_slower(self):
        found = self.measure("comparator_positive_slower.dat")
        self.assertAlmostEqual(found["resolve_ns"], 3.5, delta=0.01)
        self.assertAlmostEqual(found["recover_ns"], 6.0, delta=0.01)

    def test_wrong_sign_is_a_miss(self):
        found = self.measure("comparator_wrong_sign.dat")
        self.assertAlmostEqual(found["resolve_ns"], 3.0, delta=0.01)
        self.assertEqual(found["recover_ns"], 1000)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(run(Path(folder) / "comparator.dat").returncode, 0)

    def test_garbled_file_fails(self):
        self.assertNotEqual(run(CASES / "comparator_garbled.dat").returncode, 0)

    def test_run_without_recovery_strobes_fails(self):
        self.assertNotEqual(run(CASES / "comparator_truncated.dat").returncode, 0)


if __name__ == "__main__":
    unittest.main()
