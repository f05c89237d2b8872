"""Tests of the first conversion after a long idle."""

import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).parent
sys.path[:0] = [str(HERE), str(HERE.parent / "bench")]
import idle  # noqa: E402
import records  # noqa: E402
from records_synth import conversion_record  # noqa: E402

DECK = (HERE.parent / "bench" / "idle.sp").read_text()


class FirstConversion(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "idle.txt"

    def tearDown(self):
        self.folder.cleanup()

    def codes(self, codes, top_start=0.0, taps=(0.125, 0.125)):
        conversion_record(self.path, list(taps), list(codes), held={"top": [top_start, 2.375]})
        return idle.first_and_undisturbed(records.read(self.path), 1.2, top_start)

    def test_codes_in_order(self):
        print("idle: first and undisturbed codes, both orders")
        self.assertEqual(self.codes((51, 53)), (51, 53))
        self.assertEqual(self.codes((972, 970), top_start=2.5), (972, 970))

    def test_top_plate_elsewhere(self):
        print("idle: top plate not at its set start")
        with self.assertRaises(records.RecordError):
            conversion_record(self.path, [0.125, 0.125], [51, 51], held={"top": [1.25, 1.25]})
            idle.first_and_undisturbed(records.read(self.path), 1.2, 0.0)

    def test_three_conversions(self):
        print("idle: a third conversion is refused")
        conversion_record(self.path, [0.125] * 3, [51] * 3, held={"top": [0.0, 0.1, 0.1]})
        with self.assertRaises(records.RecordError):
            idle.first_and_undisturbed(records.read(self.path), 1.2, 0.0)

    def test_moved_tap(self):
        print("idle: a tap that moves between the conversions is refused")
        with self.assertRaises(records.RecordError):
            self.codes((51, 500), taps=(0.125, 1.25))

    def test_garbled_record(self):
        print("idle: a garbled record is refused")
        self.path.write_text("time tap top\n0 0.1 zero\n1e-9 0.1 0\n")
        with self.assertRaises(records.RecordError):
            idle.first_and_undisturbed(records.read(self.path), 1.2, 0.0)


class Deck(unittest.TestCase):
    def test_parameters_set(self):
        print("idle: deck parameters set for one case")
        text = idle.case_deck(DECK, 2.5, 2.375)
        self.assertIn(".param top_start=2.5\n", text)
        self.assertIn(".param idle_tap=2.375\n", text)
        self.assertEqual(idle.case_name(2.5, 0.125), "top2500mv_tap125mv")

    def test_parameter_missing(self):
        print("idle: a deck without its tap parameter is refused")
        with self.assertRaises(records.RecordError):
            idle.case_deck(DECK.replace(".param idle_tap=", ".param other_tap="), 0.0, 0.125)


if __name__ == "__main__":
    unittest.main()
