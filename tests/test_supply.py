"""Tests of the supply bench's command."""

import io
import os
import re
import sys
import tempfile
import unittest
from unittest import mock
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
sys.path[:0] = [str(HERE), str(HERE.parent / "bench")]
import records  # noqa: E402
import records_synth  # noqa: E402
import decks  # noqa: E402
import supply  # noqa: E402


def points(source):
    text = re.search(r"pwl\((.*)\)", source).group(1).split()
    values = np.array(text, dtype=float)
    return values[0::2], values[1::2]


class Replay(unittest.TestCase):
    def test_known_edges(self):
        print("  case: rise at 100 ns, fall at 250 ns")
        time = np.arange(0, 400e-9, 1e-9)
        values = np.where((time >= 100e-9) & (time < 250e-9), 1.2, 0.0)
        instants, levels = points(supply.replay_source(time, values, 0.6))
        self.assertEqual(levels[0], 0)
        self.assertEqual(levels[-1], 0)
        # Each edge is centred on the crossing of the record, which lies half a sample early
        self.assertAlmostEqual(np.interp(99.5e-9, instants, levels), 0.6, delta=0.01)
        self.assertAlmostEqual(np.interp(249.5e-9, instants, levels), 0.6, delta=0.01)
        self.assertEqual(np.interp(180e-9, instants, levels), 1.2)

    def test_starting_high(self):
        print("  case: a record that starts high and falls at 50 ns")
        time = np.arange(0, 100e-9, 1e-9)
        values = np.where(time < 50e-9, 1.08, 0.0)
        instants, levels = points(supply.replay_source(time, values, 0.54))
        self.assertEqual(levels[0], 1.08)
        self.assertEqual(np.interp(80e-9, instants, levels), 0)

    def test_edges_too_close_fail(self):
        time = np.array([0, 1e-9, 1.02e-9, 1.04e-9, 2e-9])
        values = np.array([0, 0, 1.2, 0, 0])
        with self.assertRaises(records.RecordError):
            supply.replay_source(time, values, 0.6)


class Figures(unittest.TestCase):
    def test_echoed_figures(self):
        found = decks.figures("Circuit: x\navdd_ma = 0.551\ndone_ns = 1.25e-06 2.25e-06\n")
        self.assertEqual(decks.figure(found, "avdd_ma"), 0.551)
        self.assertEqual(decks.figure(found, "done_ns", 2), [1.25e-06, 2.25e-06])

    def test_missing_figure_fails(self):
        with self.assertRaises(records.RecordError):
            decks.figure(decks.figures("avdd_ma = 0.5\n"), "vref_ma")

    def test_one_done_fails(self):
        with self.assertRaises(records.RecordError):
            decks.figure(decks.figures("done_ns = 1.25e-06\n"), "done_ns", 2)

    def test_garbled_figure_fails(self):
        with self.assertRaises(records.RecordError):
            decks.figures("avdd_ma = nonsense\n")


class Expand(unittest.TestCase):
    def test_inlines_project_files(self):
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder)
            (root / "spice").mkdir()
            (root / "spice" / "part.spice").write_text('.model m d_cosim sim_args=["$ROOT/build/x.vvp"]\n')
            text = decks.expand("Title\n.include $ROOT/spice/part.spice\n.include $PDK_ROOT/cells.spice\n", root, "/kit")
        self.assertIn(f'sim_args=["{root}/build/x.vvp"]', text)
        self.assertIn(".include /kit/cells.spice", text)
        self.assertNotIn("$ROOT", text)

    def test_missing_include_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(records.RecordError):
                decks.expand(".include $ROOT/spice/absent.spice\n", folder, "/kit")

    def test_inlines_relative_includes_from_the_deck_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder)
            (root / "bench").mkdir()
            (root / "spice").mkdir()
            (root / "spice" / "top.spice").write_text(".subckt top a\n.ends top\n")
            (root / "bench" / "tap.spice").write_text(".subckt tap b\n.ends tap\n")
            text = decks.expand("Title\n.include ../spice/top.spice\n.include tap.spice\n", root, "/kit", root / "bench")
        self.assertIn(".subckt top a", text)
        self.assertIn(".subckt tap b", text)
        self.assertNotIn(".include", text)

    def test_run_folder_include_is_left_to_ngspice(self):
        print("  case: an include written in the run folder, such as a replayed source")
        with tempfile.TemporaryDirectory() as folder:
            text = decks.expand("Title\n.include cmp_source.spice\n", folder, "/kit", folder)
        self.assertIn(".include cmp_source.spice", text)
        self.assertIn(".include tap.spice", decks.expand("Title\n.include tap.spice\n", "/root", "/kit"))


class Bench(unittest.TestCase):
    ANALOG = "avdd_ma = 0.5\ndvdd_ma = 0.001\nvref_ma = 0.03\ndone_ns = 1.25e-06 2.25e-06\n"

    def run_with(self, logic):
        """Run the bench against a stand-in for ngspice; logic is the controller deck's log, or an exception."""
        self.calls = []

        def stand_in(name, text, folder):
            self.calls.append(name)
            if name == "supply_analog":
                time = np.arange(0, 2.3e-6, 1e-9)
                records_synth.write(Path(folder) / "cmp.txt", {"time": time, "v(cmp)": np.where(time > 1.0005e-6, 1.2, 0.0)})
                return self.ANALOG
            if isinstance(logic, Exception):
                raise logic
            return logic

        with tempfile.TemporaryDirectory() as folder:
            environment = {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                           "SIGNOFF_DVDD": "1.2"}
            with mock.patch.dict(os.environ, environment), mock.patch.object(supply.decks, "prepare"), \
                    mock.patch.object(supply.decks, "load", side_effect=lambda name, *rest: f"{name} deck\n"), \
                    mock.patch.object(supply.decks, "run_deck", side_effect=stand_in), \
                    mock.patch("sys.stdout", new_callable=io.StringIO) as printed:
                supply.main()
            source = (Path(folder) / "cmp_source.spice").read_text()
        return records_synth.figures(printed.getvalue()), source

    def test_currents_add_up(self):
        print("  case: 0.5 mA of avdd, 0.03 mA of vref, 0.001 and 0.016 mA of dvdd")
        found, source = self.run_with("logic_ma = 0.016\ndone_ns = 1.2505e-06 2.2505e-06\n")
        self.assertEqual(self.calls, ["supply_analog", "supply_logic"])
        self.assertAlmostEqual(found["dvdd_ma"], 0.017)
        self.assertAlmostEqual(found["logic_ma"], 0.016)
        self.assertAlmostEqual(found["current_ma"], 0.547)
        instants, levels = points(source)
        self.assertAlmostEqual(np.interp(1.0005e-6, instants, levels), 0.6, delta=0.01)

    def test_controller_failure_is_not_rerun(self):
        print("  case: the controller deck stops with a time step too small")
        with self.assertRaises(records.RecordError):
            self.run_with(records.RecordError("ngspice failed on supply_logic.sp"))
        self.assertEqual(self.calls, ["supply_analog", "supply_logic"])

    def test_done_apart_fails(self):
        print("  case: the controller deck raises its first done 10 ns late")
        with self.assertRaises(records.RecordError):
            self.run_with("logic_ma = 0.016\ndone_ns = 1.26e-06 2.25e-06\n")


class KitCells(unittest.TestCase):
    def test_included_when_the_netlist_lacks_them(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "cells.spice"
            netlist.write_text(".subckt driver a b\n.ends driver\n")
            text = decks.with_kit_cells("Title\nxbuf y a vdd 0 sg13g2_buf_1\n", netlist)
        self.assertIn("sg13g2_stdcell.spice", text.splitlines()[1])

    def test_left_out_when_the_netlist_has_them(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "cells.spice"
            netlist.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
            text = decks.with_kit_cells("Title\nxbuf y a vdd 0 sg13g2_buf_1\n", netlist)
        self.assertNotIn("sg13g2_stdcell.spice", text)

    def test_left_out_when_no_kit_cell_is_used(self):
        text = decks.with_kit_cells("Title\nr1 a 0 1k\n", "/absent/cells.spice")
        self.assertNotIn("sg13g2_stdcell.spice", text)


if __name__ == "__main__":
    unittest.main()
