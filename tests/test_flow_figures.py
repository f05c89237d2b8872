"""Tests of the flow bench's slack, violation and CPU figures."""

import subprocess
import sys
import unittest
from pathlib import Path

HERE = Path(__file__).parent
sys.path[:0] = [str(HERE)]
from records_synth import figures  # noqa: E402

SCRIPT = HERE.parent / "flow" / "figures.py"
CASES = HERE / "cases"


def run(slow="slow", fast="fast", drc="drc_clean", route="clean", times="times", fast_first=False):
    print(f"  case: slow={slow} fast={fast} drc={drc} route={route} times={times}")
    timing = [f"slow={CASES / f'flow_timing_{slow}.log'}", f"fast={CASES / f'flow_timing_{fast}.log'}"]
    if fast_first:
        timing.reverse()
    arguments = [sys.executable, str(SCRIPT)]
    for entry in timing:
        arguments += ["--timing", entry]
    arguments += ["--drc", str(CASES / f"flow_route_{drc}.rpt"), "--route-log", str(CASES / f"flow_route_{route}.log"),
                  "--times", str(CASES / f"flow_{times}.txt")]
    return subprocess.run(arguments, capture_output=True, text=True)


class FlowFigures(unittest.TestCase):
    def measure(self, **case):
        done = run(**case)
        self.assertEqual(done.returncode, 0, done.stderr)
        return figures(done.stdout)

    def refuse(self, **case):
        done = run(**case)
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertTrue(done.stderr.startswith("error: "), done.stderr)
        self.assertNotIn("worst_slack_ns", done.stdout)

    def test_clean_run(self):
        found = self.measure()
        self.assertEqual(found["setup_slack_slow_ns"], 1.2322)
        self.assertEqual(found["hold_slack_slow_ns"], 0.3088)
        self.assertEqual(found["setup_slack_fast_ns"], 1.5637)
        self.assertEqual(found["hold_slack_fast_ns"], 0.0994)
        self.assertEqual(found["worst_slack_ns"], 0.0994)
        self.assertEqual(found["violations"], 0)
        self.assertAlmostEqual(found["cpu_s"], 95.40 + 9.07, delta=0.1)

    def test_setup_miss_at_slow_corner(self):
        for fast_first in (False, True):
            found = self.measure(slow="slow_setup_miss", fast_first=fast_first)
            self.assertEqual(found["worst_slack_ns"], -0.5)

    def test_hold_miss_at_fast_corner(self):
        for fast_first in (False, True):
            found = self.measure(fast="fast_hold_miss", fast_first=fast_first)
            self.assertEqual(found["worst_slack_ns"], -0.042)
            self.assertEqual(found["hold_slack_fast_ns"], -0.042)

    def test_router_and_antenna_violations_add(self):
        found = self.measure(fast="fast_antenna", drc="drc_two", route="two")
        self.assertEqual(found["route_drc"], 2)
        self.assertEqual(found["antenna_nets"], 2)
        self.assertEqual(found["violations"], 4)

    def test_report_and_log_disagree(self):
        self.refuse(drc="drc_two", route="clean")
        self.refuse(drc="drc_clean", route="two")

    def test_no_path_timed(self):
        self.refuse(slow="slow_no_path")

    def test_unannotated_nets(self):
        self.refuse(slow="slow_unannotated")

    def test_garbled_slack(self):
        self.refuse(slow="slow_garbled")

    def test_truncated_timing(self):
        self.refuse(slow="slow_truncated")

    def test_missing_antenna_check(self):
        self.refuse(slow="slow_no_antenna")

    def test_corner_mislabelled(self):
        self.refuse(slow="fast", fast="slow")

    def test_missing_files(self):
        self.refuse(slow="slow_absent")
        self.refuse(drc="drc_absent")
        self.refuse(route="absent")
        self.refuse(times="times_absent")

    def test_truncated_times(self):
        self.refuse(times="times_truncated")


if __name__ == "__main__":
    unittest.main()
