"""Tests of the latch-up tie distance and wide-metal spacing script."""

import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).parent
sys.path[:0] = [str(HERE)]
from records_synth import figures  # noqa: E402
SCRIPT = HERE.parent / "layout" / "rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
GATPOLY = (5, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


class Drawing:
    """A one-cell layout with a 1 nm database unit, drawn in um."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def ring(self, layer, outer, inner):
        # Draw a square ring from the outer and inner (left, bottom, right, top)
        index = self.layout.layer(*layer)
        polygon = db.DPolygon(db.DBox(*outer))
        polygon.insert_hole(db.DBox(*inner))
        self.top.shapes(index).insert(polygon)

    def nmos(self, left, bottom):
        # Draw a 2 x 2 um N+ area with a gate across it
        self.box(ACTIV, left, bottom, left + 2, bottom + 2)
        self.box(GATPOLY, left + 0.8, bottom - 0.2, left + 1.2, bottom + 2.2)

    def tie(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)

    def write(self, path):
        self.layout.write(str(path))
        return path


def lines(drawing, layer, width, gap, length, offset=0.0, left=0.0):
    # Draw two parallel horizontal lines, the second shifted along the run by offset
    drawing.box(layer, left, 0, left + length, width)
    drawing.box(layer, left + offset, width + gap, left + offset + length, 2 * width + gap)


class RulesCase(unittest.TestCase):
    def setUp(self):
        self.directory = Path(tempfile.mkdtemp(prefix="rules_"))

    def tearDown(self):
        shutil.rmtree(self.directory)

    def run_script(self, path):
        print(f"  case: {self._testMethodName}")
        return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)

    def measure(self, drawing):
        done = self.run_script(drawing.write(self.directory / "case.gds"))
        self.assertEqual(done.returncode, 0, done.stderr)
        return figures(done.stdout)


class TieDistance(RulesCase):
    def test_tie_at_19_um(self):
        drawing = Drawing()
        drawing.nmos(0, 0)
        drawing.tie(19, 0, 20, 2)
        self.assertAlmostEqual(self.measure(drawing)["tie_distance_um"], 19.0, delta=0.003)

    def test_tie_at_21_um(self):
        drawing = Drawing()
        drawing.nmos(0, 0)
        drawing.tie(21, 0, 22, 2)
        self.assertAlmostEqual(self.measure(drawing)["tie_distance_um"], 21.0, delta=0.003)

    def test_diagonal_is_euclidean(self):
        # The far corner (0, 0) lies 13 um from the tie's corner along each axis
        drawing = Drawing()
        drawing.box(ACTIV, 0, 0, 1, 1)
        drawing.tie(13, 13, 14, 14)
        self.assertAlmostEqual(self.measure(drawing)["tie_distance_um"], 13 * 2 ** 0.5, delta=0.005)

    def test_ring_hole_is_kept(self):
        # The centre of the N+ area lies 10 um from the inner edge of the ring on every side
        drawing = Drawing()
        drawing.nmos(0, 0)
        drawing.ring(ACTIV, (-10, -10, 12, 12), (-9, -9, 11, 11))
        drawing.ring(PSD, (-10.1, -10.1, 12.1, 12.1), (-8.9, -8.9, 10.9, 10.9))
        self.assertAlmostEqual(self.measure(drawing)["tie_distance_um"], 10.0, delta=0.003)

    def test_nplus_in_nwell_ignored(self):
        drawing = Drawing()
        drawing.nmos(0, 0)
        drawing.tie(5, 0, 6, 2)
        drawing.box(NWELL, 38, -2, 44, 4)
        drawing.nmos(40, 0)
        self.assertAlmostEqual(self.measure(drawing)["tie_distance_um"], 5.0, delta=0.003)

    def test_only_nwell_nplus_gives_zero(self):
        drawing = Drawing()
        drawing.box(NWELL, -2, -2, 4, 4)
        drawing.nmos(0, 0)
        done = self.run_script(drawing.write(self.directory / "case.gds"))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("no N+ area", done.stdout)
        self.assertEqual(figures(done.stdout)["tie_distance_um"], 0.0)

    def test_no_tie_fails(self):
        drawing = Drawing()
        drawing.nmos(0, 0)
        done = self.run_script(drawing.write(self.directory / "case.gds"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no substrate tie", done.stderr)
        self.assertNotIn("tie_distance_um", done.stdout)

    def two_areas(self, first_gap, second_gap, reverse):
        # Two N+ areas 100 um apart, each with its own tie to the right
        drawing = Drawing()
        parts = [(0, first_gap), (100, second_gap)]
        for left, gap in reversed(parts) if reverse else parts:
            drawing.nmos(left, 0)
            drawing.tie(left + gap, 0, left + gap + 1, 2)
        return self.measure(drawing)["tie_distance_um"]

    def test_worst_of_two_either_order(self):
        self.assertAlmostEqual(self.two_areas(5, 25, False), 25.0, delta=0.003)
        self.assertAlmostEqual(self.two_areas(25, 5, False), 25.0, delta=0.003)
        self.assertAlmostEqual(self.two_areas(5, 25, True), 25.0, delta=0.003)
        self.assertAlmostEqual(self.two_areas(25, 5, True), 25.0, delta=0.003)


class WideSpacing(RulesCase):
    def count(self, draw):
        drawing = Drawing()
        draw(drawing)
        return self.measure(drawing)["spacing_violations"]

    def test_metal1_wide(self):
        self.assertEqual(self.count(lambda d: lines(d, METAL1, 0.5, 0.21, 5)), 1)
        self.assertEqual(self.count(lambda d: lines(d, METAL1, 0.5, 0.23, 5)), 0)

    def test_metal1_narrow(self):
        self.assertEqual(self.count(lambda d: lines(d, METAL1, 0.2, 0.21, 5)), 0)
        self.assertEqual(self.count(lambda d: lines(d, METAL1, 0.3, 0.21, 5)), 0)

    def test_metal1_one_line_wide(self):
        def draw(drawing):
            drawing.box(METAL1, 0, 0, 5, 0.5)
            drawing.box(METAL1, 0, 0.71, 5, 0.91)
        self.assertEqual(self.count(draw), 1)

    def test_metal1_short_run(self):
        self.assertEqual(self.count(lambda d: lines(d, METAL1, 0.5, 0.21, 5, offset=4.1)), 0)
        self.assertEqual(self.count(lambda d: lines(d, METAL1, 0.5, 0.21, 5, offset=3.5)), 1)

    def test_metal3_wide(self):
        self.assertEqual(self.count(lambda d: lines(d, METAL3, 0.5, 0.23, 5)), 1)
        self.assertEqual(self.count(lambda d: lines(d, METAL3, 0.5, 0.25, 5)), 0)

    def test_metal3_width_between_rules(self):
        # 0.35 um is wide on Metal1 but not on Metal3
        self.assertEqual(self.count(lambda d: lines(d, METAL3, 0.35, 0.23, 5)), 0)

    def test_ten_micron_lines(self):
        self.assertEqual(self.count(lambda d: lines(d, METAL1, 11, 0.5, 20)), 1)
        self.assertEqual(self.count(lambda d: lines(d, METAL1, 11, 0.7, 20)), 0)
        self.assertEqual(self.count(lambda d: lines(d, METAL1, 11, 0.5, 20, offset=11)), 0)

    def test_topmetal2(self):
        self.assertEqual(self.count(lambda d: lines(d, TOPMETAL2, 6, 4.9, 60)), 1)
        self.assertEqual(self.count(lambda d: lines(d, TOPMETAL2, 6, 5.1, 60)), 0)

    def test_pairs_add_up_either_order(self):
        def close_then_far(drawing):
            lines(drawing, METAL1, 0.5, 0.21, 5)
            lines(drawing, METAL1, 0.5, 0.23, 5, left=20)

        def far_then_close(drawing):
            lines(drawing, METAL1, 0.5, 0.23, 5)
            lines(drawing, METAL1, 0.5, 0.21, 5, left=20)
        self.assertEqual(self.count(close_then_far), 1)
        self.assertEqual(self.count(far_then_close), 1)

    def test_single_wide_line(self):
        self.assertEqual(self.count(lambda d: d.box(METAL1, 0, 0, 20, 12)), 0)


class BadInput(RulesCase):
    def test_missing_file(self):
        done = self.run_script(self.directory / "absent.gds")
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("tie_distance_um", done.stdout)

    def test_garbled_file(self):
        path = self.directory / "garbled.gds"
        path.write_text("this is not a GDS stream\n")
        done = self.run_script(path)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("spacing_violations", done.stdout)

    def test_no_cell(self):
        layout = db.Layout()
        path = self.directory / "empty.gds"
        layout.write(str(path))
        done = self.run_script(path)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no top cell", done.stderr)


if __name__ == "__main__":
    unittest.main(verbosity=2)
