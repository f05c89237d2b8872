"""Tests of the shared record reader."""

import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "bench"))

import records  # noqa: E402


class Read(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="records_"))

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path

    def test_header_names_columns(self):
        print("  case: a record with wr_vecnames")
        path = self.write("a.txt", "time v(out) v(top)\n0 1.0 2.0\n1e-9 1.5 2.5\n2e-9 1.25 3.0\n")
        record = records.read(path)
        self.assertEqual(list(record), ["time", "out", "top"])
        self.assertEqual(record["top"][2], 3.0)
        self.assertEqual(records.column(record, "OUT")[1], 1.5)

    def test_headerless_takes_given_names(self):
        print("  case: a record without a header")
        path = self.write("b.txt", "0 1.0 2.0\n1e-9 1.5 2.5\n")
        record = records.read(path, ("time", "v(out)", "top"))
        self.assertEqual(list(record), ["time", "out", "top"])
        self.assertEqual(records.table(record).shape, (2, 3))
        self.assertEqual(records.table(record)[1, 2], 2.5)

    def test_headerless_without_names_fails(self):
        path = self.write("c.txt", "0 1.0\n1e-9 1.5\n")
        with self.assertRaises(records.RecordError):
            records.read(path)

    def test_header_other_than_expected_fails(self):
        path = self.write("d.txt", "time v(top) v(out)\n0 1 2\n1 2 3\n")
        with self.assertRaises(records.RecordError):
            records.read(path, ("time", "out", "top"))

    def test_missing_file_fails(self):
        with self.assertRaises(records.RecordError):
            records.read(self.folder / "absent.txt")

    def test_garbled_value_fails(self):
        path = self.write("e.txt", "time v(out)\n0 1.0\n1e-9 nonsense\n")
        with self.assertRaises(records.RecordError):
            records.read(path)

    def test_short_row_fails(self):
        path = self.write("f.txt", "time v(out)\n0 1.0\n1e-9\n")
        with self.assertRaises(records.RecordError):
            records.read(path)

    def test_backwards_time_fails(self):
        path = self.write("g.txt", "time v(out)\n1e-9 1.0\n0 1.0\n")
        with self.assertRaises(records.RecordError):
            records.read(path)

    def test_not_a_number_fails(self):
        path = self.write("h.txt", "time v(out)\n0 1.0\n1e-9 nan\n")
        with self.assertRaises(records.RecordError):
            records.read(path)


class ReadAc(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="records_ac_"))

    def test_pairs_become_complex(self):
        print("  case: a one-frequency AC record")
        path = self.folder / "ac.txt"
        path.write_text("frequency i(va) i(va) i(vb) i(vb)\n1e6 0.5 -2.0 0 3.0\n")
        currents, frequency = records.read_ac(path)
        self.assertEqual(frequency, 1e6)
        self.assertEqual(currents["i(va)"], complex(0.5, -2.0))
        self.assertEqual(currents["i(vb)"], complex(0, 3.0))

    def test_unpaired_columns_fail(self):
        path = self.folder / "bad.txt"
        path.write_text("frequency i(va) i(vb)\n1e6 0.5 -2.0\n")
        with self.assertRaises(records.RecordError):
            records.read_ac(path)

    def test_missing_file_fails(self):
        with self.assertRaises(records.RecordError):
            records.read_ac(self.folder / "absent.txt")


class Crossings(unittest.TestCase):
    def test_edges_by_direction(self):
        print("  case: rising and falling crossings of a triangle")
        time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        values = np.array([0.0, 2.0, 0.0, 4.0, 0.0])
        np.testing.assert_allclose(records.crossings(time, values, 1.0), [0.5, 2.25])
        np.testing.assert_allclose(records.crossings(time, values, 1.0, rising=False), [1.5, 3.75])

    def test_value_outside_record_fails(self):
        with self.assertRaises(records.RecordError):
            records.value_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


if __name__ == "__main__":
    unittest.main()
