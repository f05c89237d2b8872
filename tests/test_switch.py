"""Tests of the bootstrapped switch's measurement."""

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
from records_synth import figures, write  # noqa: E402
POST = HERE.parent / "bench" / "switch_post.py"
CASES = HERE / "cases"
AVDD = 3.3
LEVELS = np.array([0.1, 0.675, 1.25, 1.825, 2.4])
TEST_CURRENT = 20e-6

CELLS = """* cells of the case
.subckt bootsw a b sample sample_b avdd vss
XMSWITCH a gate b vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XMHELP gate sample under vss sg13_hv_nmos w=1u
+ l=1u ng=1 m=1
XCBOOST gate under cap_cmim w=1e-6 l=1e-6 m=1
.ends
"""
DECK = """Case deck
xsw out top on on_b avdd_switch 0 bootsw
"""


def write_case(directory, ron=(150, 175, 200, 225, 260), levels=LEVELS, sign=1.0, spike=1.2, plateau=1.1,
               current=2e-6, columns=None):
    """Five sampling phases 1 us apart, each carrying the test current, on a 0.1 ns grid.

    While closed the gate sits 0.9 avdd above the lower signal port. While open, the node under
    the helper dips to spike times avdd below vss for 0.2 ns and to plateau times avdd for 5 ns.
    """
    time = np.arange(0, 6e-6, 0.1e-9)
    on = np.zeros_like(time)
    test = np.zeros_like(time)
    out = np.full_like(time, levels[0])
    top = out.copy()
    under = np.zeros_like(time)
    resistance = np.zeros_like(time)
    for index, (level, value) in enumerate(zip(levels, ron)):
        start = (index + 1) * 1e-6
        closed = (time >= start) & (time < start + 375e-9)
        on[closed] = AVDD
        out[time >= start - 500e-9] = level
        resistance[time >= start - 500e-9] = value
        test[(time >= start + 150e-9) & (time < start + 250e-9)] = TEST_CURRENT
        test[(time >= start + 255e-9) & (time < start + 355e-9)] = -TEST_CURRENT
        under[closed] = AVDD
    top = out + sign * test * resistance
    gate = np.where(on > 0, np.minimum(out, top) + 0.9 * AVDD, 0.0)
    under[(time >= 1.6e-6) & (time < 1.6e-6 + 0.2e-9)] = -spike * AVDD
    under[(time >= 2.6e-6) & (time < 2.6e-6 + 5e-9)] = -plateau * AVDD
    record = {"time": time, "v(avdd)": np.full_like(time, AVDD), "v(avdd_switch)": np.full_like(time, AVDD),
              "v(on)": on, "v(on_b)": AVDD - on, "v(out)": out, "v(top)": top,
              "i(vswitch)": np.full_like(time, current), "@itest[current]": test,
              "v(xsw.gate)": gate, "v(xsw.under)": under}
    if columns is not None:
        record = {name: record[name] for name in columns}
    write(directory / "switch.txt", record)
    (directory / "cells.spice").write_text(CELLS)
    (directory / "run.sp").write_text(DECK)


def run_case(directory, **options):
    write_case(directory, **options)
    return run(directory)


def run(directory, *arguments):
    print(f"  case: {directory.name}")
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, str(POST), *arguments], capture_output=True, text=True, env=environment)


class SwitchPost(unittest.TestCase):
    def setUp(self):
        self.directory = Path(tempfile.mkdtemp(prefix="switch_"))

    def tearDown(self):
        shutil.rmtree(self.directory)

    def measure(self, **options):
        done = run_case(self.directory, **options)
        self.assertEqual(done.returncode, 0, done.stderr)
        return figures(done.stdout)

    def test_known_case(self):
        found = self.measure()
        self.assertAlmostEqual(found["switch_ron_ohm"], 260, delta=0.5)
        self.assertAlmostEqual(found["switch_ron_spread_pct"], 30, delta=0.3)
        self.assertAlmostEqual(found["switch_vgs_ratio"], 0.9, delta=0.002)
        self.assertAlmostEqual(found["switch_current_ua"], 2.0, delta=0.01)

    def test_overstress_at_any_instant(self):
        # The 0.2 ns spike counts as fully as the 5 ns plateau, whichever is larger
        found = self.measure()
        self.assertAlmostEqual(found["switch_overstress"], 1.2, delta=0.0005)
        found = self.measure(spike=1.05, plateau=1.3)
        self.assertAlmostEqual(found["switch_overstress"], 1.3, delta=0.0005)

    def test_short_spike_alone_sets_the_figure(self):
        found = self.measure(spike=1.4, plateau=0.5)
        self.assertAlmostEqual(found["switch_overstress"], 1.4, delta=0.0005)

    def test_overstress_to_three_decimals(self):
        done = run_case(self.directory, spike=1.0042, plateau=0.5)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("switch_overstress = 1.004\n", done.stdout)

    def test_levels_in_either_order(self):
        first = self.measure()
        second = self.measure(ron=(260, 225, 200, 175, 150), levels=LEVELS[::-1])
        self.assertAlmostEqual(first["switch_ron_ohm"], second["switch_ron_ohm"], delta=0.5)
        self.assertAlmostEqual(first["switch_ron_spread_pct"], second["switch_ron_spread_pct"], delta=0.3)

    def test_spread_below_mid_range(self):
        found = self.measure(ron=(100, 190, 200, 205, 210))
        self.assertAlmostEqual(found["switch_ron_spread_pct"], 50, delta=0.5)
        self.assertAlmostEqual(found["switch_ron_ohm"], 210, delta=0.5)

    def test_swapped_current_sign_fails(self):
        write_case(self.directory, sign=-1.0)
        done = run(self.directory)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("switch_ron_ohm", done.stdout)

    def test_missing_test_current_fails(self):
        names = ["time", "v(avdd)", "v(avdd_switch)", "v(on)", "v(on_b)", "v(out)", "v(top)", "i(vswitch)",
                 "v(xsw.gate)", "v(xsw.under)"]
        write_case(self.directory, columns=names)
        done = run(self.directory)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("switch_ron_ohm", done.stdout)

    def test_missing_inner_node_fails(self):
        names = ["time", "v(avdd)", "v(avdd_switch)", "v(on)", "v(on_b)", "v(out)", "v(top)", "i(vswitch)",
                 "@itest[current]", "v(xsw.gate)"]
        write_case(self.directory, columns=names)
        done = run(self.directory)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("switch_overstress", done.stdout)

    def test_netlist_without_the_cell_fails(self):
        write_case(self.directory)
        (self.directory / "cells.spice").write_text(CELLS.replace("bootsw", "tgate"))
        done = run(self.directory)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("switch_overstress", done.stdout)

    def test_missing_record_fails(self):
        done = run(self.directory)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("switch_overstress", done.stdout)

    def test_garbled_record_fails(self):
        write_case(self.directory)
        shutil.copy(CASES / "switch_garbled.txt", self.directory / "switch.txt")
        done = run(self.directory)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("switch_overstress", done.stdout)


if __name__ == "__main__":
    unittest.main(verbosity=2)
