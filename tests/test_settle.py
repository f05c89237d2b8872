"""Tests of the settle bench's settling and slew measurement."""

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
POST = HERE.parent / "bench" / "settle_post.py"
CASES = HERE / "cases"
LSB = 2.5 / 1024

# Tap edges start at 50 ns and 550 ns and last 2 ns, so their midpoints are 51 ns and 551 ns
EDGES = (51e-9, 551e-9)


def response(time, start, initial, final, ramp, tail, tau):
    # Linear ramp for `ramp` seconds to within `tail` of the final value, then an exponential tail
    wave = np.full_like(time, initial)
    sign = np.sign(final - initial)
    corner = final - sign * tail
    rising = (time >= start) & (time < start + ramp)
    wave[rising] = initial + (corner - initial) * (time[rising] - start) / ramp
    after = time >= start + ramp
    wave[after] = final - sign * tail * np.exp(-(time[after] - start - ramp) / tau)
    return wave


def expected_settle(ramp, tail, tau):
    return ramp + tau * np.log(tail / LSB)


def expected_slew(ramp, tail):
    return (2.0 - tail) / ramp


def write_case(directory, first, second):
    # Each of first and second is (ramp, tail, tau) for the out-falling and out-rising steps
    time = np.arange(0, 1050e-9, 0.1e-9)
    source = np.interp(time, [0, 50e-9, 52e-9, 550e-9, 552e-9, 1050e-9], [0.5, 0.5, 4.5, 4.5, 0.5, 0.5])
    out = np.where(time < EDGES[1], response(time, EDGES[0], 2.25, 0.25, *first),
                   response(time, EDGES[1], 0.25, 2.25, *second))
    np.savetxt(directory / "settle.txt", np.column_stack([time, source, out, out]))


def run(directory):
    print(f"  case: {directory.name}")
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment)


class SettlePost(unittest.TestCase):
    def setUp(self):
        self.directory = Path(tempfile.mkdtemp(prefix="settle_"))

    def tearDown(self):
        shutil.rmtree(self.directory)

    def measure(self, first, second):
        write_case(self.directory, first, second)
        done = run(self.directory)
        self.assertEqual(done.returncode, 0, done.stderr)
        return figures(done.stdout)

    def test_known_settle_and_slew(self):
        step = (40e-9, 0.1, 10e-9)
        found = self.measure(step, step)
        self.assertAlmostEqual(found["settle_ns"], expected_settle(*step) * 1e9, delta=0.5)
        self.assertAlmostEqual(found["slew_v_per_us"], expected_slew(40e-9, 0.1) * 1e-6, delta=0.5)

    def test_falling_output_worse(self):
        slow = (80e-9, 0.1, 15e-9)
        fast = (20e-9, 0.1, 5e-9)
        found = self.measure(slow, fast)
        self.assertAlmostEqual(found["settle_ns"], expected_settle(*slow) * 1e9, delta=0.5)
        self.assertAlmostEqual(found["slew_v_per_us"], expected_slew(80e-9, 0.1) * 1e-6, delta=0.5)

    def test_rising_output_worse(self):
        slow = (80e-9, 0.1, 15e-9)
        fast = (20e-9, 0.1, 5e-9)
        found = self.measure(fast, slow)
        self.assertAlmostEqual(found["settle_ns"], expected_settle(*slow) * 1e9, delta=0.5)
        self.assertAlmostEqual(found["slew_v_per_us"], expected_slew(80e-9, 0.1) * 1e-6, delta=0.5)

    def test_ringing_fails(self):
        # A 5 mV ring that lasts to the next edge never settles
        write_case(self.directory, (40e-9, 0.1, 10e-9), (40e-9, 0.1, 10e-9))
        path = self.directory / "settle.txt"
        data = np.loadtxt(path)
        data[:, 3] += 5e-3 * np.sin(2 * np.pi * data[:, 0] / 20e-9) * (data[:, 0] > 100e-9)
        np.savetxt(path, data)
        done = run(self.directory)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("settle_ns", done.stdout)

    def test_missing_file_fails(self):
        done = run(self.directory)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("settle_ns", done.stdout)

    def test_truncated_file_fails(self):
        done = run(CASES / "settle_truncated")
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("settle_ns", done.stdout)


if __name__ == "__main__":
    unittest.main(verbosity=2)
