"""Tests of the convert bench's measurement."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
sys.path[:0] = [str(HERE), str(HERE.parent / "bench")]
import records_synth  # noqa: E402
from records_synth import figures  # noqa: E402

POST = HERE.parent / "bench" / "convert_post.py"
TAPS = list(np.linspace(0.125, 2.375, 8))


def ideal(tap):
    return int(np.ceil(tap * 1024 / 2.5)) - 1


class ConvertPost(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "convert.txt"

    def tearDown(self):
        self.folder.cleanup()

    def run_post(self, *extra):
        return subprocess.run([sys.executable, str(POST), str(self.path), "--dvdd", "1.2", *extra], capture_output=True, text=True)

    def measure(self, taps, codes, **options):
        print(f"  case: codes {codes}")
        records_synth.conversion_record(self.path, taps, codes, **options)
        done = self.run_post()
        self.assertEqual(done.returncode, 0, done.stderr)
        return figures(done.stdout)

    def test_ideal_codes(self):
        codes = [ideal(tap) for tap in TAPS]
        found = self.measure(TAPS, codes)
        self.assertEqual([found[f"code{index}"] for index in range(1, 9)], codes)
        self.assertEqual(found["function"], 1)
        # Rounding alone leaves up to 1 LSB against the line through the end codes
        self.assertLess(found["inl_lsb"], 1.0)
        self.assertAlmostEqual(found["offset_lsb"], 0, delta=0.6)
        self.assertAlmostEqual(found["gain_error_pct"], 0, delta=0.15)
        self.assertAlmostEqual(found["tap3_mv"], TAPS[2] * 1e3, delta=0.01)

    def test_known_bow(self):
        codes = [ideal(tap) for tap in TAPS]
        codes[3] += 3
        found = self.measure(TAPS, codes)
        self.assertAlmostEqual(found["inl_lsb"], 3, delta=0.3)
        self.assertEqual(found["function"], 1)

    def test_worst_in_both_orders(self):
        base = [ideal(tap) for tap in TAPS]
        first = list(base)
        first[2] += 1
        first[5] -= 4
        second = list(base)
        second[2] -= 4
        second[5] += 1
        self.assertAlmostEqual(self.measure(TAPS, first)["inl_lsb"], 4, delta=0.3)
        self.assertAlmostEqual(self.measure(TAPS, second)["inl_lsb"], 4, delta=0.3)

    def test_offset_and_gain(self):
        # Codes 20 LSB high at the top end and true at the bottom: 20/(972-51) of gain error.
        codes = [ideal(tap) + round(20 * index / 7) for index, tap in enumerate(TAPS)]
        found = self.measure(TAPS, codes)
        self.assertAlmostEqual(found["gain_error_pct"], 100 * 20 / (ideal(TAPS[-1]) - ideal(TAPS[0])), delta=0.1)
        codes = [ideal(tap) + 6 for tap in TAPS]
        found = self.measure(TAPS, codes)
        self.assertAlmostEqual(found["offset_lsb"], 6, delta=0.6)

    def test_falling_codes_fail_function(self):
        codes = [ideal(tap) for tap in TAPS]
        codes[4], codes[5] = codes[5], codes[4]
        self.assertEqual(self.measure(TAPS, codes)["function"], 0)

    def test_missing_conversion_fails_function(self):
        codes = [ideal(tap) for tap in TAPS[:7]]
        found = self.measure(TAPS[:7], codes)
        self.assertEqual(found["conversions"], 7)
        self.assertEqual(found["function"], 0)

    def test_tap_moving_in_sampling_fails(self):
        records_synth.conversion_record(self.path, TAPS, [ideal(tap) for tap in TAPS], moving_tap=2.3e-6)
        done = self.run_post()
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("moved", done.stderr)

    def test_beside_codes(self):
        taps = TAPS + [0.6422, 1.8625]
        codes = [ideal(tap) for tap in taps]
        records_synth.conversion_record(self.path, taps, codes)
        done = self.run_post("--beside", "2")
        self.assertEqual(done.returncode, 0, done.stderr)
        found = figures(done.stdout)
        self.assertEqual(found["function"], 1)
        self.assertEqual(found["beside2_code"], codes[-1])
        self.assertLess(found["beside_lsb"], 1.0)
        self.assertNotIn("code9", found)

    def test_beside_worst_in_both_orders(self):
        taps = TAPS + [0.6422, 1.8625]
        for shifts in ((4, -1), (1, -4)):
            codes = [ideal(tap) for tap in TAPS] + [ideal(tap) + shift for tap, shift in zip(taps[8:], shifts)]
            records_synth.conversion_record(self.path, taps, codes)
            found = figures(self.run_post("--beside", "2").stdout)
            self.assertAlmostEqual(found["beside_lsb"], 4, delta=0.6)

    def test_missing_beside_conversion(self):
        taps = TAPS + [0.6422]
        records_synth.conversion_record(self.path, taps, [ideal(tap) for tap in taps])
        found = figures(self.run_post("--beside", "2").stdout)
        self.assertEqual(found["function"], 0)
        self.assertNotIn("beside_lsb", found)

    def test_missing_record_fails(self):
        done = self.run_post()
        self.assertNotEqual(done.returncode, 0)

    def test_garbled_record_fails(self):
        done = subprocess.run([sys.executable, str(POST), str(HERE / "cases" / "garbled_record.txt"), "--dvdd", "1.2"], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("error", done.stderr)

    def test_missing_column_fails(self):
        done = subprocess.run([sys.executable, str(POST), str(HERE / "cases" / "record_without_done.txt"), "--dvdd", "1.2"], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("done", done.stderr)


if __name__ == "__main__":
    unittest.main()
