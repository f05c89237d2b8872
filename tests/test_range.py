"""Tests of the range bench's clamp and recovery measurement."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
sys.path[:0] = [str(HERE)]
from records_synth import figures, write  # noqa: E402

POST = HERE.parent / "bench" / "range_post.py"
CASES = HERE / "cases"
DVDD = 1.2
CYCLE = 62.5e-9
INSIDE = 1.1
NAMES = ["reference", "low", "after_low", "high", "after_high", "reset_cut", "after_reset", "pd_cut", "after_pd"]


def schedule():
    """The deck's conversions by name: (end of sampling, done or cut, tap, completed).

    Reset and power-down cut a conversion 5 ns after their pin moves, as the controller's
    asynchronous clear does.
    """
    first = 0.625e-6
    return {
        "reference": (first, first + 10 * CYCLE, INSIDE, True),
        "low": (first + 1e-6, first + 1e-6 + 10 * CYCLE, 0.0, True),
        "after_low": (first + 2e-6, first + 2e-6 + 10 * CYCLE, INSIDE, True),
        "high": (first + 3e-6, first + 3e-6 + 10 * CYCLE, 2.5, True),
        "after_high": (first + 4e-6, first + 4e-6 + 10 * CYCLE, INSIDE, True),
        "reset_cut": (first + 5e-6, 5.93e-6, INSIDE, False),
        "after_reset": (6.5625e-6, 7.1875e-6, INSIDE, True),
        "pd_cut": (7.5625e-6, 7.8675e-6, INSIDE, False),
        "after_pd": (9.5625e-6, 10.1875e-6, INSIDE, True),
    }


def range_record(path, codes=None, reset=(5.925e-6, 6.025e-6), pd=(7.8625e-6, 8.1625e-6), wake=9.1725e-6,
                 taps=None, drop=(), never_ends=None, half_bit=None):
    """A record shaped like the deck's: codes and taps by conversion name, pins as the deck drives them.

    The switch is closed only in the six sampling cycles before each conversion's end of sampling.

    drop names conversions whose done pulse is left out; never_ends names one whose sampling
    phase ends but which never finishes; half_bit puts code bit 0 at half dvdd during one done pulse.
    """
    codes = {"reference": 448, "low": 0, "after_low": 448, "high": 1010, "after_high": 448,
             "after_reset": 448, "after_pd": 448} | (codes or {})
    taps = taps or {}
    time = np.arange(0, 10.375e-6, 1e-9)
    sample = np.zeros_like(time)
    done = np.zeros_like(time)
    bus = np.zeros((10, len(time)))
    tap = np.full_like(time, INSIDE)
    for name, (sampled, end, level, completed) in schedule().items():
        level = taps.get(name, level)
        tap[time >= sampled - 0.36e-6] = level
        sample[(time >= sampled - 6 * CYCLE) & (time < sampled)] = DVDD
        if name == never_ends:
            continue
        if not completed or name in drop:
            continue
        done[(time >= end) & (time < end + CYCLE)] = DVDD
        for bit in range(10):
            bus[bit, time >= end] = DVDD * ((codes[name] >> bit) & 1)
        if name == half_bit:
            bus[0, (time >= end) & (time < end + CYCLE)] = DVDD / 2
    rst_n = np.where((time < 100e-9) | ((time >= reset[0]) & (time < reset[1])), 0.0, DVDD)
    power = np.where((time >= pd[0]) & (time < pd[1]), DVDD, 0.0)
    start = np.where((time < 100e-9) | ((time >= pd[0]) & (time < wake)) | (time >= wake + 300e-9), 0.0, DVDD)
    columns = {"time": time, "tap": tap, "sample": sample, "done": done, "rst_n": rst_n, "pd": power, "start": start}
    columns |= {f"code{bit}": bus[bit] for bit in range(9, -1, -1)}
    write(path, columns)


class RangePost(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "range.txt"

    def tearDown(self):
        self.folder.cleanup()

    def run_post(self, path=None):
        return subprocess.run([sys.executable, str(POST), str(path or self.path), "--dvdd", str(DVDD)],
                              capture_output=True, text=True)

    def measure(self, **case):
        print(f"  case: {case or 'clean'}")
        range_record(self.path, **case)
        done = self.run_post()
        self.assertEqual(done.returncode, 0, done.stderr)
        return figures(done.stdout)

    def refuse(self, path=None, **case):
        print(f"  case: {path.name if path else case}")
        if path is None:
            range_record(self.path, **case)
        done = self.run_post(path)
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertTrue(done.stderr.startswith("error: "), done.stderr)
        self.assertNotIn("recover_lsb", done.stdout)

    def test_clean_run(self):
        found = self.measure()
        self.assertEqual(found["low_code"], 0)
        self.assertEqual(found["high_code"], 1010)
        self.assertEqual(found["reference_code"], 448)
        self.assertEqual(found["recover_lsb"], 0)
        self.assertEqual(found["conversions"], 7)
        self.assertAlmostEqual(found["reference_tap_mv"], 1100, delta=0.01)
        self.assertAlmostEqual(found["low_tap_mv"], 0, delta=0.01)
        self.assertAlmostEqual(found["high_tap_mv"], 2500, delta=0.01)

    def test_wrapped_codes_are_reported(self):
        found = self.measure(codes={"low": 1023, "high": 3})
        self.assertEqual(found["low_code"], 1023)
        self.assertEqual(found["high_code"], 3)

    def test_worst_recovery_in_both_orders(self):
        found = self.measure(codes={"after_low": 449, "after_pd": 445})
        self.assertEqual(found["recover_low_lsb"], 1)
        self.assertEqual(found["recover_pd_lsb"], 3)
        self.assertEqual(found["recover_lsb"], 3)
        found = self.measure(codes={"after_low": 445, "after_pd": 449})
        self.assertEqual(found["recover_low_lsb"], 3)
        self.assertEqual(found["recover_pd_lsb"], 1)
        self.assertEqual(found["recover_lsb"], 3)

    def test_each_event_is_read(self):
        for name in ("after_low", "after_high", "after_reset", "after_pd"):
            found = self.measure(codes={name: 456})
            self.assertEqual(found[f"{name}_code"], 456)
            self.assertEqual(found[f"recover_{name.removeprefix('after_')}_lsb"], 8)
            self.assertEqual(found["recover_lsb"], 8)

    def test_missing_done(self):
        self.refuse(drop=("after_pd",))
        self.refuse(drop=("high",))

    def test_conversion_never_ends(self):
        self.refuse(never_ends="after_pd")

    def test_undefined_code_bit(self):
        self.refuse(half_bit="after_reset")

    def test_reset_in_sampling_phase(self):
        self.refuse(reset=(6.3e-6, 6.4e-6))

    def test_no_power_down(self):
        self.refuse(pd=(20e-6, 21e-6))

    def test_start_too_soon_after_power_down(self):
        self.refuse(wake=8.6625e-6)

    def test_tap_neither_reference_nor_out_of_range(self):
        self.refuse(taps={"after_high": 1.2})

    def test_missing_and_garbled_records(self):
        self.refuse(path=Path(self.folder.name) / "absent.txt")
        self.refuse(path=CASES / "range_garbled.txt")
        self.refuse(path=CASES / "range_without_code.txt")


if __name__ == "__main__":
    unittest.main()
