"""Tests of the hold-step measurement."""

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
POST = HERE.parent / "bench" / "holdstep_post.py"
LSB = 2.5 / 1024
LEVELS = np.linspace(2.375, 0.125, 9)
PERIOD = 1.25e-6
FIRST = 0.5e-6


def write_case(directory, steps, levels=LEVELS, openings=9, dvdd=1.2, droops=None, couplings=None, swing=-0.28125):
    # Switch closes for 375 ns every 1.25 us from 0.5 us; the top plate jumps by the step 1 ns
    # after it opens, droops linearly from 80 ns to 705 ns after, and moves by the coupling
    # when the driver output moves 720 ns after the opening
    droops = np.zeros(9) if droops is None else np.asarray(droops)
    couplings = np.zeros(9) if couplings is None else np.asarray(couplings)
    time = np.arange(0, FIRST + 9 * PERIOD - 10e-9, 0.5e-9)
    phase = time - FIRST
    slot = np.clip((phase // PERIOD).astype(int), 0, 8)
    within = phase - slot * PERIOD
    sample = np.where((phase >= 0) & (within < 375e-9), dvdd, 0.0)
    sample[phase >= openings * PERIOD] = 0.0
    out = levels[slot] + np.where(within >= 1095e-9, swing, 0.0)
    top = out.copy()
    held = (phase >= 0) & (within >= 376e-9)
    after = within - 375e-9
    top[held] = levels[slot[held]] + np.asarray(steps)[slot[held]]
    top[held] += droops[slot[held]] * np.clip((after[held] - 80e-9) / 625e-9, 0, 1)
    top[held & (within >= 1095e-9)] += couplings[slot[held & (within >= 1095e-9)]]
    np.savetxt(directory / "holdstep.txt", np.column_stack([time, sample, out, top]), fmt="%.12e")


def run(directory):
    print(f"  case: {directory.name}")
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment)


class HoldStepPost(unittest.TestCase):
    def setUp(self):
        self.directory = Path(tempfile.mkdtemp(prefix="holdstep_"))

    def tearDown(self):
        shutil.rmtree(self.directory)

    def measure(self, steps, **options):
        write_case(self.directory, steps, **options)
        done = run(self.directory)
        self.assertEqual(done.returncode, 0, done.stderr)
        return figures(done.stdout)

    def test_straight_step_has_no_bend(self):
        found = self.measure(1e-3 * (0.5 + 1.2 * LEVELS))
        self.assertAlmostEqual(found["hold_bend_lsb"], 0.0, delta=0.01)
        self.assertAlmostEqual(found["hold_step_max_mv"], 0.5 + 1.2 * 2.375, delta=0.01)
        self.assertAlmostEqual(found["hold_step_min_mv"], 0.5 + 1.2 * 0.125, delta=0.01)

    def test_bend_in_the_middle(self):
        # One LSB above the line at mid-range only
        steps = np.zeros(9)
        steps[4] = LSB
        found = self.measure(steps)
        self.assertAlmostEqual(found["hold_bend_lsb"], 1.0, delta=0.01)

    def test_bend_below_the_line(self):
        steps = np.linspace(-2e-3, 3e-3, 9)
        steps[2] -= 0.5 * LSB
        found = self.measure(steps)
        self.assertAlmostEqual(found["hold_bend_lsb"], 0.5, delta=0.01)

    def test_levels_in_either_order(self):
        steps = 1e-3 * np.array([3.2, 2.5, 1.7, 0.7, -0.2, -0.5, -0.9, -1.2, -1.5])
        first = self.measure(steps)
        second = self.measure(steps[::-1], levels=LEVELS[::-1])
        self.assertAlmostEqual(first["hold_bend_lsb"], second["hold_bend_lsb"], delta=1e-3)
        self.assertGreater(first["hold_bend_lsb"], 0.3)

    def test_droop_is_the_largest_of_either_sign(self):
        droops = np.full(9, -0.02 * LSB)
        droops[6] = 0.08 * LSB
        found = self.measure(np.zeros(9), droops=droops)
        self.assertAlmostEqual(found["hold_droop_lsb"], 0.08, delta=0.002)
        found = self.measure(np.zeros(9), droops=-droops[::-1])
        self.assertAlmostEqual(found["hold_droop_lsb"], 0.08, delta=0.002)

    def test_coupling_of_the_moving_driver(self):
        couplings = np.full(9, 0.01 * LSB)
        couplings[1] = -0.05 * LSB
        found = self.measure(np.zeros(9), couplings=couplings)
        self.assertAlmostEqual(found["hold_coupling_lsb"], 0.05, delta=0.002)
        self.assertAlmostEqual(found["hold_droop_lsb"], 0.0, delta=0.001)

    def test_still_driver_fails(self):
        write_case(self.directory, np.zeros(9), swing=0.0)
        done = run(self.directory)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("hold_coupling_lsb", done.stdout)

    def test_missing_opening_fails(self):
        write_case(self.directory, np.zeros(9), openings=8)
        done = run(self.directory)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("hold_bend_lsb", done.stdout)

    def test_missing_file_fails(self):
        done = run(self.directory)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("hold_bend_lsb", done.stdout)

    def test_garbled_file_fails(self):
        (self.directory / "holdstep.txt").write_text("time sample out top\n0 1 2\n")
        done = run(self.directory)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("hold_bend_lsb", done.stdout)


if __name__ == "__main__":
    unittest.main(verbosity=2)
