"""Tests of the startup bench's measurement."""

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
sys.path[:0] = [str(HERE)]
import records_synth  # noqa: E402
from records_synth import figures  # noqa: E402

POST = HERE.parent / "bench" / "startup_post.py"


def record(path, ramp_tau, pd_tau, wake_tau, starts=True, early=False, restart_ua=40, dead_bias_ua=None):
    """Supply ramp to 3.3 V by 2 us, a power-down pulse from 20 to 25 us, end at 45 us."""
    time = np.arange(0, 45e-6, 5e-9)
    avdd = np.clip(time / 2e-6, 0, 1) * 3.3
    ramp90 = 0.9 * 2e-6
    current = np.where(time > ramp90, 40e-6 * (1 - np.exp(-(time - ramp90) / ramp_tau)), 0.0)
    pd = np.where((time >= 20e-6) & (time < 25e-6), 1.2, 0.0)
    after = time >= 25e-6
    current[(time >= 20e-6) & ~after] = 1e-9
    current[after] = restart_ua * 1e-6 * (1 - np.exp(-(time[after] - 25e-6) / pd_tau))
    if early:
        # The bias is already running when the supply passes 90%
        current[time <= ramp90] = 40e-6
    if not starts:
        current = np.full_like(time, 1e-9)
    bias = np.where(current > 5e-6, 0.9, 0.02)
    if dead_bias_ua is not None:
        # The bias stays in its zero-current state while the rest draws current from the supply
        current = np.where(pd > 0, 1e-9, dead_bias_ua * 1e-6)
        bias = np.full_like(time, 0.02)
    out = np.full_like(time, 1.25)
    out[after] = 1.25 + 0.5 * np.exp(-(time[after] - 25e-6) / wake_tau)
    records_synth.write(path, {"time": time, "supply": avdd, "iavdd": current, "pd": pd, "out": out, "bias": bias})


class StartupPost(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "startup.txt"

    def tearDown(self):
        self.folder.cleanup()

    def measure(self, *taus, **options):
        print(f"  case: time constants {taus} us")
        record(self.path, *(tau * 1e-6 for tau in taus), **options)
        done = subprocess.run([sys.executable, str(POST), str(self.path), "--dvdd", "1.2"], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        return figures(done.stdout)

    def test_known_times(self):
        found = self.measure(1.0, 0.5, 0.2)
        self.assertAlmostEqual(found["start_ramp_us"], math.log(20), delta=0.02)
        self.assertAlmostEqual(found["start_pd_us"], 0.5 * math.log(20), delta=0.02)
        self.assertAlmostEqual(found["start_us"], math.log(20), delta=0.02)
        self.assertAlmostEqual(found["wake_us"], 0.2 * math.log(0.5 / (2.5 / 1024)), delta=0.02)
        self.assertAlmostEqual(found["running_ua"], 40, delta=1)

    def test_worst_in_both_orders(self):
        self.assertAlmostEqual(self.measure(0.5, 1.0, 0.2)["start_us"], math.log(20), delta=0.02)
        self.assertAlmostEqual(self.measure(1.0, 0.5, 0.2)["start_us"], math.log(20), delta=0.02)

    def test_bias_that_never_starts_is_a_miss(self):
        found = self.measure(1.0, 0.5, 0.2, starts=False)
        self.assertGreaterEqual(found["start_us"], 1000)

    def test_bias_running_during_the_ramp_starts_at_once(self):
        found = self.measure(0.001, 0.5, 0.2, early=True)
        self.assertLess(found["start_ramp_us"], 0.05)
        self.assertAlmostEqual(found["start_pd_us"], 0.5 * math.log(20), delta=0.02)

    def test_restart_to_another_current_is_a_miss(self):
        found = self.measure(1.0, 0.5, 0.2, restart_ua=20)
        self.assertGreaterEqual(found["start_pd_us"], 1000)
        self.assertLess(found["start_ramp_us"], 5)

    def test_current_without_bias_is_a_miss(self):
        found = self.measure(1.0, 0.5, 0.2, dead_bias_ua=1000)
        self.assertGreaterEqual(found["start_ramp_us"], 1000)
        self.assertGreaterEqual(found["start_pd_us"], 1000)
        self.assertGreaterEqual(found["wake_us"], 1000)

    def test_missing_record_fails(self):
        done = subprocess.run([sys.executable, str(POST), str(self.path), "--dvdd", "1.2"], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)

    def test_garbled_record_fails(self):
        done = subprocess.run([sys.executable, str(POST), str(HERE / "cases" / "garbled_record.txt"), "--dvdd", "1.2"], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
