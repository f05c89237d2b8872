"""Tests of the agreement measurement."""

import sys
import unittest
from pathlib import Path
from unittest import mock

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "bench"))

import numpy as np  # noqa: E402

import agree  # noqa: E402
import model_sim  # noqa: E402
import records  # noqa: E402

LSB = model_sim.LSB


def quantiser(moved=None):
    """A converter of taps in volts whose code k starts at k LSB, or at moved[k] LSB where given."""
    levels = np.arange(1024, dtype=float)
    for code, level in (moved or {}).items():
        levels[code] = level

    def convert(taps):
        return np.searchsorted(levels, np.asarray(taps, dtype=float) / LSB, side="right") - 1

    return convert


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


class EdgeDistances(unittest.TestCase):
    def test_ideal_quantiser(self):
        taps = np.array([100.3, 100.8, 455.5, 700.02]) * LSB
        found = agree.edge_distances(quantiser(), taps, [100, 100, 455, 700]) / LSB
        print(f"  distances {np.round(found, 4)} LSB")
        np.testing.assert_allclose(found, [0.3, 0.2, 0.5, 0.02], atol=0.005)

    def test_moved_edges_in_both_orders(self):
        # Code 101 starts 0.4 LSB late and code 301 0.4 LSB early, so the nearer edge changes
        convert = quantiser({101: 101.4, 301: 300.6})
        taps = np.array([101.2, 300.8, 300.5]) * LSB
        found = agree.edge_distances(convert, taps, [100, 301, 300]) / LSB
        np.testing.assert_allclose(found, [0.2, 0.2, 0.1], atol=0.005)

    def test_codes_unlike_the_converter_fail(self):
        with self.assertRaisesRegex(records.RecordError, "repeat"):
            agree.edge_distances(quantiser(), np.array([100.3]) * LSB, [101])

    def test_wide_code_fails(self):
        # Code 100 reaches from 97 to 103 LSB, so its edges lie beyond the search
        convert = quantiser({98: 96.0, 99: 96.5, 100: 97.0, 101: 103.0, 102: 103.5, 103: 104.0})
        with self.assertRaisesRegex(records.RecordError, "beyond"):
            agree.edge_distances(convert, np.array([100.3]) * LSB, convert([100.3 * LSB]))

    def test_short_lists_fail(self):
        with self.assertRaises(records.RecordError):
            agree.edge_distances(quantiser(), np.array([100.3, 200.5]) * LSB, [100])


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
