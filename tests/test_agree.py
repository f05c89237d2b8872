"""Tests of the agreement measurement."""

import sys
import unittest
from pathlib import Path
from unittest import mock

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "bench"))

import agree  # noqa: E402
import records  # noqa: E402


class Differences(unittest.TestCase):
    def test_known_differences(self):
        print("  case: the model one code high at tap 3 and two low at tap 7")
        transistors = [36, 172, 308, 444, 580, 715, 851, 986]
        model = [36, 172, 309, 444, 580, 715, 849, 986]
        steps = agree.differences(transistors, model)
        self.assertEqual(steps, [0, 0, 1, 0, 0, 0, -2, 0])
        self.assertEqual(max(abs(step) for step in steps), 2)

    def test_sign_follows_the_model(self):
        self.assertEqual(agree.differences([10] * 8, [12] * 8), [2] * 8)
        self.assertEqual(agree.differences([12] * 8, [10] * 8), [-2] * 8)

    def test_short_list_fails(self):
        with self.assertRaises(records.RecordError):
            agree.differences([1] * 7, [1] * 8)
        with self.assertRaises(records.RecordError):
            agree.differences([1] * 8, [1] * 9)


class TransistorDeck(unittest.TestCase):
    def test_ladder_only(self):
        print("  case: the convert deck cut to its eight taps")
        text = agree.transistor_deck("/header.spice", "/cells.spice")
        self.assertIn(".param conversions=8", text)
        self.assertNotIn(".param conversions=10", text)
        self.assertIn(".include /header.spice", text)

    def test_deck_without_the_line_fails(self):
        with mock.patch.object(agree.decks, "load", return_value="Title\n.tran 1n 1u\n"):
            with self.assertRaises(records.RecordError):
                agree.transistor_deck("/header.spice", "/cells.spice")


if __name__ == "__main__":
    unittest.main()
