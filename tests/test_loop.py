"""Tests of the loop bench's phase margin measurement."""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
sys.path[:0] = [str(HERE)]
from records_synth import figures  # noqa: E402
POST = HERE.parent / "bench" / "loop_post.py"
CASES = HERE / "cases"
LEVELS = ("low", "mid", "high")


def closed_loop(crossing, pole):
    # Integrator with one extra pole, scaled to cross 1 at `crossing`, closed with beta 0.5
    frequency = np.logspace(1, 9, 401)
    s = 2j * np.pi * frequency
    gain = 2 * np.pi * crossing * np.sqrt(1 + (crossing / pole) ** 2)
    loop = gain / (s * (1 + s / (2 * np.pi * pole)))
    return frequency, -loop / (1 + loop)


def expected_margin(crossing, pole):
    return 90.0 - np.degrees(np.arctan(crossing / pole))


def write_level(directory, level, crossing, pole):
    frequency, closed = closed_loop(crossing, pole)
    np.savetxt(directory / ("loop_%s.txt" % level), np.column_stack([frequency, closed.real, closed.imag]))


def run(directory):
    print(f"  case: {directory.name}")
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment)


class LoopPost(unittest.TestCase):
    def setUp(self):
        self.directory = Path(tempfile.mkdtemp(prefix="loop_"))

    def tearDown(self):
        shutil.rmtree(self.directory)

    def measure(self, settings):
        for level, (crossing, pole) in zip(LEVELS, settings):
            write_level(self.directory, level, crossing, pole)
        done = run(self.directory)
        self.assertEqual(done.returncode, 0, done.stderr)
        return figures(done.stdout)

    def test_known_crossing_and_margin(self):
        found = self.measure([(10e6, 20e6)] * 3)
        self.assertAlmostEqual(found["ugf_mhz"], 10.0, delta=0.1)
        self.assertAlmostEqual(found["pm_deg"], expected_margin(10e6, 20e6), delta=0.5)

    def test_worst_at_low_level(self):
        found = self.measure([(8e6, 16e6), (12e6, 60e6), (14e6, 60e6)])
        self.assertAlmostEqual(found["ugf_mhz"], 8.0, delta=0.1)
        self.assertAlmostEqual(found["pm_deg"], expected_margin(8e6, 16e6), delta=0.5)

    def test_worst_at_high_level(self):
        found = self.measure([(14e6, 60e6), (12e6, 60e6), (8e6, 16e6)])
        self.assertAlmostEqual(found["ugf_mhz"], 8.0, delta=0.1)
        self.assertAlmostEqual(found["pm_deg"], expected_margin(8e6, 16e6), delta=0.5)

    def test_margin_and_crossing_picked_apart(self):
        # The least margin and the least crossing sit at different levels
        found = self.measure([(9e6, 90e6), (12e6, 60e6), (15e6, 20e6)])
        self.assertAlmostEqual(found["ugf_mhz"], 9.0, delta=0.1)
        self.assertAlmostEqual(found["pm_deg"], expected_margin(15e6, 20e6), delta=0.5)

    def test_missing_level_fails(self):
        write_level(self.directory, "low", 10e6, 20e6)
        write_level(self.directory, "mid", 10e6, 20e6)
        done = run(self.directory)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("pm_deg", done.stdout)

    def test_garbled_file_fails(self):
        done = run(CASES / "loop_garbled")
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("pm_deg", done.stdout)


if __name__ == "__main__":
    unittest.main(verbosity=2)
