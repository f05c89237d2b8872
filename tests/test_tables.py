"""Tests of the datasheet's corner table."""

import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "doc"))

import tables  # noqa: E402


class Cells(unittest.TestCase):
    def test_worst_follows_the_limit(self):
        print("  case: two supplies at one corner, in both orders")
        low_first = [("ss_hot vdd=2.7", 2.9, "ns"), ("ss_hot vdd=3.6", 2.5, "ns")]
        high_first = list(reversed(low_first))
        for entries in (low_first, high_first):
            self.assertEqual(tables.cell(entries, "ss_hot", {"max": 30}), "2.9")
            self.assertEqual(tables.cell(entries, "ss_hot", {"min": 1}), "2.5")

    def test_samples_give_their_range(self):
        entries = [("tt sample 1", 57.9, "dB"), ("tt sample 2", 57.6, "dB"), ("ss_hot sample 1", 57.7, "dB")]
        self.assertEqual(tables.cell(entries, "tt", {"min": 56}), "57.6 to 57.9 (2 samples)")

    def test_corner_without_values_is_empty(self):
        self.assertEqual(tables.cell([("tt", 1.0, "")], "ff_hot", {"min": 1}), "")

    def test_limit_text(self):
        self.assertEqual(tables.limit_text({"max": 2, "unit": "LSB"}), "at most 2 LSB")
        self.assertEqual(tables.limit_text({"min": 56, "unit": "dB", "stretch": True}), "at least 56 dB (stretch)")


class Values(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(tables.TableError):
            tables.read_values("/absent/values.csv")

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "values.csv"
            path.write_text("row,where,value,unit,netlist\nconversion,tt,nonsense,LSB,schematic\n")
            with self.assertRaises(tables.TableError):
                tables.read_values(path)

    def test_values_by_row(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "values.csv"
            path.write_text("row,where,value,unit,netlist\nconversion,tt,1.143,LSB,schematic\nconversion,ff_hot,0.857,LSB,schematic\n")
            found = tables.read_values(path)
        self.assertEqual(found["conversion"], [("tt", 1.143, "LSB"), ("ff_hot", 0.857, "LSB")])


if __name__ == "__main__":
    unittest.main()
