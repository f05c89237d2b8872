"""Tests of the testmode bench's measurement."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).parent
sys.path[:0] = [str(HERE)]
import records_synth  # noqa: E402
from records_synth import figures  # noqa: E402

POST = HERE.parent / "bench" / "testmode_post.py"
LSB = 2.5 / 1024
CODES = [128, 384, 640, 896]


def plan(errors, flip_sign=False, wrong_decision=False):
    """Two end conversions, then each forced code at its ideal edge -2 and +2 LSB, with flips moved by errors (LSB)."""
    taps, codes, modes, decisions, residues = [0.125, 2.375], [51, 972], [0, 0], [0, 0], [0.0, 0.0]
    slope = (972 - 51) / 2.25
    for code, error in zip(CODES, errors):
        flip = 0.125 + (code - 0.5 - 51) / slope + error / slope
        for tap in (code * LSB - 2 * LSB, code * LSB + 2 * LSB):
            residue = (flip - tap) * (-1 if flip_sign else 1)
            taps.append(tap)
            codes.append(code)
            modes.append(1.2)
            decisions.append(1.2 * ((residue > 0) != wrong_decision))
            residues.append(residue)
    return taps, codes, {"test_mode": modes, "cmp_raw@done": decisions, "residue@hold": residues}


class TestmodePost(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "testmode.txt"

    def tearDown(self):
        self.folder.cleanup()

    def measure(self, errors, **options):
        print(f"  case: flip errors {errors} LSB {options or ''}")
        taps, codes, held = plan(errors, **options)
        records_synth.conversion_record(self.path, taps, codes, held=held)
        done = subprocess.run([sys.executable, str(POST), str(self.path), "--dvdd", "1.2"], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        return figures(done.stdout)

    def test_mode_taken_at_the_start(self):
        # test_mode rising only after sampling started leaves that conversion a normal one
        taps, codes, held = plan([0.3, -1.7, 0.9, -0.2])
        held["test_mode@hold"] = held.pop("test_mode")
        records_synth.conversion_record(self.path, taps, codes, held=held)
        done = subprocess.run([sys.executable, str(POST), str(self.path), "--dvdd", "1.2"], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("conversions", done.stderr)

    def test_known_errors(self):
        found = self.measure([0.3, -1.7, 0.9, -0.2])
        self.assertAlmostEqual(found["edge128_lsb"], 0.3, delta=0.03)
        self.assertAlmostEqual(found["edge384_lsb"], 1.7, delta=0.03)
        self.assertAlmostEqual(found["edge_error_lsb"], 1.7, delta=0.03)
        self.assertEqual(found["decision_mismatches"], 0)

    def test_worst_in_both_orders(self):
        self.assertAlmostEqual(self.measure([0.2, 0.1, 0.1, -2.4])["edge_error_lsb"], 2.4, delta=0.03)
        self.assertAlmostEqual(self.measure([-2.4, 0.1, 0.1, 0.2])["edge_error_lsb"], 2.4, delta=0.03)

    def test_decisions_against_residue_are_counted(self):
        found = self.measure([0.3, 0.3, 0.3, 0.3], wrong_decision=True)
        self.assertEqual(found["decision_mismatches"], 8)

    def test_missing_record_fails(self):
        done = subprocess.run([sys.executable, str(POST), str(self.path), "--dvdd", "1.2"], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)

    def test_record_without_end_points_fails(self):
        taps, codes, held = plan([0, 0, 0, 0])
        held = {name: values[2:] for name, values in held.items()}
        records_synth.conversion_record(self.path, taps[2:], codes[2:], held=held)
        done = subprocess.run([sys.executable, str(POST), str(self.path), "--dvdd", "1.2"], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("conversions", done.stderr)


if __name__ == "__main__":
    unittest.main()
