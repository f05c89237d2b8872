"""Tests of the DAC bench's capacitance and linearity measurement."""

import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).parent
sys.path[:0] = [str(HERE)]
from records_synth import figures  # noqa: E402
POST = HERE.parent / "bench" / "dac_post.py"
CASES = HERE / "cases"

UNIT = 6.3e-15
FREQUENCY = 1e6


def write_record(path, extra_units=None, parasitic=0.0, top_sign=-1):
    # Write the AC record of an array of UNIT capacitors, bit k heavier by extra_units[k] units
    extra_units = extra_units or {}
    omega = 2 * math.pi * FREQUENCY
    bits = [(2 ** bit + extra_units.get(bit, 0.0)) * UNIT for bit in range(10)]
    total = sum(bits) + UNIT + parasitic
    columns = [("i(vtop)", top_sign * omega * total)]
    columns += [(f"i(vb{bit})", omega * bits[bit]) for bit in reversed(range(10))]
    columns.append(("i(vbd)", omega * UNIT))
    names = ["frequency"] + [name for name, _ in columns for _ in (0, 1)]
    values = [f"{FREQUENCY:.8e}"] + [text for _, current in columns for text in ("0.0", f"{current:.12e}")]
    path.write_text(" ".join(names) + "\n" + " ".join(values) + "\n")


def expected(a, b):
    """DNL and INL by hand for bit 9 off by a units and bit 8 off by b units.

    The transitions sit at D units plus an offset: 0 below code 256, b up to 511, a up to 767
    and a + b from 768. The end-point line runs from code 1 to code 1023, so one LSB is
    (1022 + a + b) / 1022 units. Code widths differ from one unit only at codes 255, 511 and 767,
    and the INL peaks at the ends of the four segments.
    """
    lsb = (1022 + a + b) / 1022
    widths = [1 + b, 1 + a - b, 1 + b, 1]
    dnl = max(abs(width / lsb - 1) for width in widths)
    offsets = {255: 0, 256: b, 511: b, 512: a, 767: a, 768: a + b}
    inl = max(abs((code - 1 + offset) / lsb - (code - 1)) for code, offset in offsets.items())
    return dnl, inl


class DacPost(unittest.TestCase):
    def setUp(self):
        self.directory = Path(tempfile.mkdtemp(prefix="dac_"))

    def tearDown(self):
        shutil.rmtree(self.directory)

    def run_post(self, directory=None):
        directory = directory or self.directory
        print(f"  case: {self._testMethodName} ({directory.name})")
        environment = dict(os.environ, SIGNOFF_DIR=str(directory))
        return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment)

    def measure(self, **record):
        write_record(self.directory / "dac.txt", **record)
        done = self.run_post()
        self.assertEqual(done.returncode, 0, done.stderr)
        return figures(done.stdout)

    def test_ideal_weights(self):
        found = self.measure()
        self.assertAlmostEqual(found["dnl_lsb"], 0, delta=1e-6)
        self.assertAlmostEqual(found["inl_lsb"], 0, delta=1e-6)
        self.assertAlmostEqual(found["bit9_ff"], 512 * 6.3, delta=0.01)
        self.assertAlmostEqual(found["bit0_ff"], 6.3, delta=0.001)
        self.assertAlmostEqual(found["array_ff"], 1024 * 6.3, delta=0.01)
        self.assertAlmostEqual(found["parasitic_ff"], 0, delta=0.01)

    def test_msb_one_percent_heavy(self):
        # Bit 9 carries 5.12 extra units, so code 511 is 6.12 units wide and one LSB is
        # 1027.12 / 1022 units. The line then passes 510 * 5.12 / 1027.12 LSB above
        # transition 511 and 511 * 5.12 / 1027.12 LSB below transition 512.
        found = self.measure(extra_units={9: 5.12})
        self.assertAlmostEqual(found["dnl_lsb"], 6.12 * 1022 / 1027.12 - 1, delta=1e-3)
        self.assertAlmostEqual(found["inl_lsb"], 511 * 5.12 / 1027.12, delta=1e-3)

    def test_bit5_one_percent_heavy(self):
        # Bit 5 carries 0.32 extra units: codes 31, 95, ... are 1.32 units wide, codes 63, 127, ...
        # 0.68 units, and the narrow ones are 0.0002 LSB further from one LSB
        found = self.measure(extra_units={5: 0.32})
        lsb = 1022.32 / 1022
        self.assertAlmostEqual(found["dnl_lsb"], max(1.32 / lsb - 1, 1 - 0.68 / lsb), delta=1e-4)
        self.assertGreater(found["dnl_lsb"], 1.32 / lsb - 1 + 1e-4)

    def test_msb_light_bit8_heavy(self):
        dnl, inl = expected(-2.56, 1.28)
        found = self.measure(extra_units={9: -2.56, 8: 1.28})
        self.assertAlmostEqual(found["dnl_lsb"], dnl, delta=1e-3)
        self.assertAlmostEqual(found["inl_lsb"], inl, delta=1e-3)

    def test_msb_heavy_bit8_light(self):
        dnl, inl = expected(2.56, -1.28)
        found = self.measure(extra_units={9: 2.56, 8: -1.28})
        self.assertAlmostEqual(found["dnl_lsb"], dnl, delta=1e-3)
        self.assertAlmostEqual(found["inl_lsb"], inl, delta=1e-3)

    def test_bit8_one_percent_heavy(self):
        # Codes 255 and 767 are 3.56 units wide and code 511 is -1.56, the worst
        dnl, inl = expected(0, 2.56)
        found = self.measure(extra_units={8: 2.56})
        self.assertAlmostEqual(found["dnl_lsb"], dnl, delta=1e-3)
        self.assertAlmostEqual(found["inl_lsb"], inl, delta=1e-3)

    def test_parasitic_attenuates_without_bending(self):
        plain = self.measure(extra_units={9: 5.12})
        loaded = self.measure(extra_units={9: 5.12}, parasitic=500e-15)
        self.assertAlmostEqual(loaded["dnl_lsb"], plain["dnl_lsb"], delta=1e-4)
        self.assertAlmostEqual(loaded["inl_lsb"], plain["inl_lsb"], delta=1e-4)
        self.assertAlmostEqual(loaded["parasitic_ff"], 500, delta=0.01)
        array = 1024 * 6.3 + 5.12 * 6.3
        self.assertAlmostEqual(loaded["parasitic_pct"], 100 * 500 / array, delta=1e-3)

    def test_missing_record(self):
        done = self.run_post()
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("dnl_lsb", done.stdout)

    def test_garbled_record(self):
        shutil.copy(CASES / "dac_garbled.txt", self.directory / "dac.txt")
        done = self.run_post()
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("dnl_lsb", done.stdout)

    def test_truncated_record(self):
        write_record(self.directory / "dac.txt")
        text = (self.directory / "dac.txt").read_text().splitlines()
        (self.directory / "dac.txt").write_text(text[0] + "\n" + text[1].rsplit(" ", 3)[0] + "\n")
        done = self.run_post()
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("dnl_lsb", done.stdout)

    def test_top_current_of_wrong_sign(self):
        write_record(self.directory / "dac.txt", top_sign=1)
        done = self.run_post()
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("i(vtop)", done.stderr)


if __name__ == "__main__":
    unittest.main(verbosity=2)
