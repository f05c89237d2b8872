"""Tests of the gain bench's least incremental gain."""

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
POST = HERE.parent / "bench" / "gain_post.py"
CASES = HERE / "cases"
VCM = 1.25


def write_case(directory, gain_db, out_low=0.05, out_high=2.45, closed_gain=None):
    # Build the input from a known incremental gain, given in dB as a function of out
    sweep = np.linspace(0.1, 4.9, 481)
    out = np.linspace(out_high, out_low, len(sweep))
    if closed_gain is not None:
        out = 1.25 + closed_gain * (sweep / 2 - 1.25)
    gain = 10 ** (gain_db(out) / 20)
    step = np.diff(out) / (-gain[:-1] - gain[1:]) * 2
    differential = np.concatenate([[0.0], np.cumsum(step)])
    np.savetxt(directory / "gain.txt", np.column_stack([sweep, out, VCM + differential, np.full_like(out, VCM)]),
               fmt="%.15e")


def run(directory):
    print(f"  case: {directory.name}")
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment)


class GainPost(unittest.TestCase):
    def setUp(self):
        self.directory = Path(tempfile.mkdtemp(prefix="gain_"))

    def tearDown(self):
        shutil.rmtree(self.directory)

    def measure(self, gain_db, **options):
        write_case(self.directory, gain_db, **options)
        done = run(self.directory)
        self.assertEqual(done.returncode, 0, done.stderr)
        return figures(done.stdout)

    def test_flat_gain(self):
        found = self.measure(lambda out: np.full_like(out, 80.0))
        self.assertAlmostEqual(found["gain_db"], 80.0, delta=0.1)

    def test_worst_at_low_end(self):
        # Falls to 66 dB at 0.1 V, and lower still outside the range
        found = self.measure(lambda out: 86.0 - 20.0 * np.clip(0.3 - out, 0, None) / 0.2)
        self.assertAlmostEqual(found["gain_db"], 66.0, delta=0.3)

    def test_worst_at_high_end(self):
        found = self.measure(lambda out: 86.0 - 20.0 * np.clip(out - 2.2, 0, None) / 0.2)
        self.assertAlmostEqual(found["gain_db"], 66.0, delta=0.3)

    def test_closed_gain_short(self):
        found = self.measure(lambda out: np.full_like(out, 80.0), closed_gain=-0.993)
        self.assertAlmostEqual(found["closed_gain_error_pct"], -0.7, delta=0.01)

    def test_closed_gain_long(self):
        found = self.measure(lambda out: np.full_like(out, 80.0), closed_gain=-1.02)
        self.assertAlmostEqual(found["closed_gain_error_pct"], 2.0, delta=0.01)

    def test_short_sweep_fails(self):
        write_case(self.directory, lambda out: np.full_like(out, 80.0), out_low=0.3)
        done = run(self.directory)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("gain_db", done.stdout)

    def test_missing_file_fails(self):
        done = run(self.directory)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("gain_db", done.stdout)

    def test_garbled_file_fails(self):
        done = run(CASES / "gain_garbled")
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("gain_db", done.stdout)


if __name__ == "__main__":
    unittest.main(verbosity=2)
