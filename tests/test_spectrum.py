"""Tests of the model's SNDR, ENOB and DNL measurement."""

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
sys.path[:0] = [str(HERE), str(HERE.parent / "bench")]
import spectrum  # noqa: E402
from records import RecordError  # noqa: E402
from records_synth import figures  # noqa: E402

SCRIPT = HERE.parent / "bench" / "spectrum.py"
CASES = HERE / "cases"
PHASE = 2 * np.pi * 409 * np.arange(4096) / 4096


def quantised_sine(amplitude, centre=512.0, noise=0.0, third=0.0, seed=3):
    """Codes of an ideal 10-bit quantiser, in LSB, with gaussian noise and a third harmonic."""
    level = centre + amplitude * np.sin(PHASE) + third * np.sin(3 * PHASE)
    level += np.random.default_rng(seed).normal(0.0, noise, len(level)) if noise else 0.0
    return np.clip(np.floor(level), 0, 1023).astype(int)


def expected_sndr(amplitude, noise=0.0, third=0.0):
    return 10 * math.log10((amplitude ** 2 / 2) / (1 / 12 + noise ** 2 + third ** 2 / 2))


def ramp_codes(counts, first=40, last=980, hits=16, first_hits=5, last_hits=9):
    """Ramp codes with hits a code, counts[code] in place of hits where given."""
    codes = [first] * first_hits
    for code in range(first + 1, last):
        codes += [code] * counts.get(code, hits)
    return np.array(codes + [last] * last_hits)


class Sndr(unittest.TestCase):
    def test_full_scale_quantiser(self):
        found = spectrum.sndr_db(quantised_sine(511.5))
        print(f"  full-scale quantiser: {found:.2f} dB")
        self.assertAlmostEqual(found, expected_sndr(511.5), delta=0.15)
        self.assertAlmostEqual(found, 61.96, delta=0.15)

    def test_known_noise(self):
        # 1 LSB rms of noise over 1/12 LSB^2 of quantisation costs 11.1 dB
        clean = spectrum.sndr_db(quantised_sine(511.5))
        noisy = spectrum.sndr_db(quantised_sine(511.5, noise=1.0))
        print(f"  1 LSB of noise: {clean:.2f} -> {noisy:.2f} dB")
        self.assertAlmostEqual(noisy, expected_sndr(511.5, noise=1.0), delta=0.3)
        self.assertAlmostEqual(clean - noisy, 10 * math.log10(13), delta=0.3)

    def test_distortion_counts(self):
        found = spectrum.sndr_db(quantised_sine(400, third=4.0))
        print(f"  third harmonic at -40 dBc: {found:.2f} dB")
        self.assertAlmostEqual(found, expected_sndr(400, third=4.0), delta=0.2)

    def test_dc_left_out(self):
        centred = spectrum.sndr_db(quantised_sine(400))
        shifted = spectrum.sndr_db(quantised_sine(400, centre=600.0))
        self.assertAlmostEqual(shifted, expected_sndr(400), delta=0.2)
        self.assertAlmostEqual(shifted, centred, delta=0.2)

    def test_signal_in_another_bin(self):
        codes = np.floor(512 + 400 * np.sin(2 * np.pi * 410 * np.arange(4096) / 4096)).astype(int)
        self.assertLess(spectrum.sndr_db(codes), -20)

    def test_enob(self):
        self.assertAlmostEqual(spectrum.enob(61.96), 10.0, places=6)
        self.assertAlmostEqual(spectrum.enob(55.94), 9.0, places=6)

    def test_wrong_length_fails(self):
        for count in (4095, 4097, 2048):
            with self.subTest(count=count), self.assertRaisesRegex(RecordError, "not 4096"):
                spectrum.sndr_db(quantised_sine(511.5)[:count] if count < 4096 else np.resize(quantised_sine(511.5), count))

    def test_code_out_of_range_fails(self):
        codes = quantised_sine(511.5)
        codes[7] = 1024
        with self.assertRaisesRegex(RecordError, "outside"):
            spectrum.sndr_db(codes)

    def test_constant_codes_fail(self):
        with self.assertRaisesRegex(RecordError, "undefined"):
            spectrum.sndr_db(np.full(4096, 512))


class Dnl(unittest.TestCase):
    def test_uniform_ramp(self):
        self.assertAlmostEqual(spectrum.dnl_lsb(ramp_codes({})), 0.0, places=9)

    def test_end_codes_left_out(self):
        codes = ramp_codes({}, first_hits=1, last_hits=40)
        self.assertAlmostEqual(spectrum.dnl_lsb(codes), 0.0, places=9)
        inside, _ = spectrum.dnl_per_code(codes)
        self.assertEqual((inside[0], inside[-1]), (41, 979))

    def test_wide_and_missing_code(self):
        for wide, missing in ((300, 600), (600, 300)):
            with self.subTest(wide=wide, missing=missing):
                inside, dnl = spectrum.dnl_per_code(ramp_codes({wide: 32, missing: 0}))
                by_code = dict(zip(inside, dnl))
                print(f"  code {wide} twice as wide, code {missing} missing: {by_code[wide]:+.3f}, {by_code[missing]:+.3f}")
                self.assertAlmostEqual(by_code[wide], 1.0, places=9)
                self.assertAlmostEqual(by_code[missing], -1.0, places=9)
                self.assertAlmostEqual(spectrum.dnl_lsb(ramp_codes({wide: 32, missing: 0})), 1.0, places=9)

    def test_worst_in_both_orders(self):
        # Each case keeps the mean at 16 hits, so the DNL values are exact
        cases = [({300: 28, 600: 8, 700: 12}, 0.75),
                 ({300: 8, 600: 28, 700: 12}, 0.75),
                 ({300: 4, 600: 24, 700: 20}, 0.75),
                 ({300: 24, 600: 4, 700: 20}, 0.75),
                 ({300: 18, 600: 10, 700: 20}, 0.375)]
        for counts, worst in cases:
            with self.subTest(counts=counts):
                self.assertAlmostEqual(spectrum.dnl_lsb(ramp_codes(counts)), worst, places=9)

    def test_normalised_by_inside_mean(self):
        # Eight hits a code put a wide code at +1 too
        codes = ramp_codes({500: 16}, hits=8)
        self.assertAlmostEqual(spectrum.dnl_lsb(codes), 16 / (8 + 8 / 939) - 1, places=9)

    def test_too_few_codes_fail(self):
        with self.assertRaisesRegex(RecordError, "too few"):
            spectrum.dnl_lsb(np.array([40] * 10 + [41] * 16 + [42] * 3))
        with self.assertRaises(RecordError):
            spectrum.dnl_lsb(np.array([], dtype=int))


def sar(weights, offset=0.0):
    """A noiseless SAR converter of inputs in LSB, whose DAC bits weigh the given LSB."""
    weights = np.asarray(weights, dtype=float)

    def convert(inputs):
        inputs = np.asarray(inputs, dtype=float)
        codes = np.zeros(len(inputs), dtype=int)
        for bit in range(9, -1, -1):
            trial = codes | (1 << bit)
            level = ((trial[:, None] >> np.arange(10)) & 1) @ weights + offset
            codes = np.where(inputs >= level, trial, codes)
        convert.conversions += len(inputs)
        return codes

    convert.conversions = 0
    return convert


def weights(**errors):
    """Binary weights in LSB with the given bits off by the given LSB (bit4=0.3)."""
    found = [2.0 ** bit for bit in range(10)]
    for name, error in errors.items():
        found[int(name[3:])] += error
    return found


def levels_of(convert, low=40.3, high=980.6):
    return spectrum.transition_levels(convert, low, high, 0.5, 1 / 128)


class TransitionLevels(unittest.TestCase):
    def test_ideal_levels_and_dnl(self):
        convert = sar(weights())
        edges, levels = levels_of(convert)
        _, dnl = spectrum.dnl_from_levels(edges, levels)
        print(f"  ideal SAR: {len(edges)} levels from {convert.conversions} conversions, largest |DNL| {np.max(np.abs(dnl)):.4f}")
        self.assertEqual((edges[0], edges[-1]), (41, 980))
        np.testing.assert_allclose(levels, edges, atol=1 / 256 + 1e-12)
        self.assertLessEqual(np.max(np.abs(dnl)), 1 / 128)
        self.assertLess(convert.conversions, 8.1 * len(edges))

    def test_offset_moves_levels_only(self):
        edges, levels = levels_of(sar(weights(), offset=3.3))
        np.testing.assert_allclose(levels, edges + 3.3, atol=1 / 256 + 1e-12)
        self.assertEqual(edges[0], 38)

    def test_one_bit_heavy_or_light(self):
        # Bit 4 off by e makes the code below each edge where bit 4 sets (k = 15 mod 32) 1 + e
        # LSB wide, and the code below each edge where it clears (k = 31 mod 32) 1 - e
        for error in (0.3, -0.3, 0.6):
            with self.subTest(error=error):
                codes, dnl = spectrum.dnl_from_levels(*levels_of(sar(weights(bit4=error))))
                sets, clears = codes % 32 == 15, codes % 32 == 31
                print(f"  bit 4 off by {error:+.1f} LSB: DNL {dnl[sets].mean():+.4f} where it sets, "
                      f"{dnl[clears].mean():+.4f} where it clears")
                np.testing.assert_allclose(dnl[sets], error, atol=0.01)
                np.testing.assert_allclose(dnl[clears], -error, atol=0.01)
                np.testing.assert_allclose(dnl[~(sets | clears)], 0.0, atol=0.01)

    def test_light_bit_loses_codes(self):
        codes, dnl = spectrum.dnl_from_levels(*levels_of(sar(weights(bit5=-1.0))))
        missing = codes % 64 == 31
        np.testing.assert_allclose(dnl[missing], -1.0, atol=0.01)
        self.assertAlmostEqual(float(np.max(np.abs(dnl))), 1.0, delta=0.01)

    def test_worst_in_both_orders(self):
        # A third code takes up the difference, so the mean width stays 1 LSB and the DNL is exact
        for wide, narrow in ((0.3, -0.45), (-0.45, 0.3), (0.45, -0.3), (-0.3, 0.45)):
            with self.subTest(first=wide, second=narrow):
                widths = np.ones(100)
                widths[[20, 60, 80]] += [wide, narrow, -wide - narrow]
                levels = np.concatenate(([200.0], 200.0 + np.cumsum(widths)))
                codes, dnl = spectrum.dnl_from_levels(np.arange(200, 301), levels)
                self.assertAlmostEqual(float(np.max(np.abs(dnl))), 0.45, places=9)
                self.assertAlmostEqual(dnl[20], wide, places=9)
                self.assertEqual(codes[20], 220)

    def test_not_monotonic_fails(self):
        # One input region that reads a code below its neighbours
        ideal = sar(weights())

        def folded(inputs):
            codes = ideal(inputs)
            return np.where((np.asarray(inputs) >= 600.0) & (np.asarray(inputs) < 601.5), 590, codes)

        with self.assertRaisesRegex(RecordError, "not monotonic"):
            levels_of(folded)

    def test_garbled_converter_output_fails(self):
        ideal = sar(weights())
        cases = {"count": lambda inputs: ideal(inputs)[:-1],
                 "range": lambda inputs: ideal(inputs) + 100,
                 "integers": lambda inputs: ideal(inputs) + 0.5}
        for name, convert in cases.items():
            with self.subTest(name), self.assertRaises(RecordError):
                levels_of(convert)

    def test_impossible_search_fails(self):
        with self.assertRaises(RecordError):
            spectrum.transition_levels(sar(weights()), 500, 400, 0.5, 1 / 128)
        with self.assertRaises(RecordError):
            spectrum.transition_levels(sar(weights()), 400, 500, 0.5, 1.0)
        with self.assertRaisesRegex(RecordError, "too few"):
            spectrum.transition_levels(sar(weights()), 400.2, 401.9, 0.5, 1 / 128)

    def test_garbled_levels_fail(self):
        with self.assertRaisesRegex(RecordError, "never fall"):
            spectrum.dnl_from_levels([10, 11, 12, 13], [10.0, 11.0, 10.5, 13.0])
        with self.assertRaisesRegex(RecordError, "consecutive"):
            spectrum.dnl_from_levels([10, 11, 13, 14], [10.0, 11.0, 12.0, 13.0])
        with self.assertRaises(RecordError):
            spectrum.dnl_from_levels([10, 11], [10.0, 11.0])
        with self.assertRaises(RecordError):
            spectrum.dnl_from_levels([10, 11, 12], [10.0, float("nan"), 12.0])


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "codes.txt"

    def tearDown(self):
        self.folder.cleanup()

    def write(self, codes):
        self.path.write_text("".join(f"{1.25 + index * 1e-6:.6f} {code}\n" for index, code in enumerate(codes)))

    def run_script(self, mode, path):
        print(f"  case: {mode} {Path(path).name}")
        return subprocess.run([sys.executable, str(SCRIPT), mode, str(path)], capture_output=True, text=True)

    def test_sine_file(self):
        self.write(quantised_sine(511.5))
        done = self.run_script("sine", self.path)
        self.assertEqual(done.returncode, 0, done.stderr)
        found = figures(done.stdout)
        self.assertAlmostEqual(found["sndr_db"], 61.96, delta=0.15)
        self.assertAlmostEqual(found["enob"], 10.0, delta=0.03)

    def test_ramp_file(self):
        self.write(ramp_codes({300: 32, 600: 0}))
        done = self.run_script("ramp", self.path)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures(done.stdout)["dnl_lsb"], 1.0, places=3)

    def test_read_back(self):
        self.write([3, 1000, 512])
        taps, codes = spectrum.read_codes(self.path, 3)
        self.assertEqual(list(codes), [3, 1000, 512])
        self.assertAlmostEqual(taps[1], 1.250001, places=9)

    def test_wrong_count_fails(self):
        self.write(quantised_sine(511.5)[:4000])
        with self.assertRaisesRegex(RecordError, "holds 4000 conversions, not 4096"):
            spectrum.read_codes(self.path, 4096)
        done = self.run_script("sine", self.path)
        self.assertNotEqual(done.returncode, 0)
        self.assertRegex(done.stderr, r"^error: .*not 4096")

    def test_garbled_file_fails(self):
        with self.assertRaisesRegex(RecordError, "line 3"):
            spectrum.read_codes(CASES / "spectrum_garbled.txt")
        done = self.run_script("ramp", CASES / "spectrum_garbled.txt")
        self.assertNotEqual(done.returncode, 0)
        self.assertRegex(done.stderr, r"^error: .*line 3")

    def test_code_out_of_range_fails(self):
        with self.assertRaisesRegex(RecordError, "code 1024"):
            spectrum.read_codes(CASES / "spectrum_out_of_range.txt")

    def test_extra_field_fails(self):
        self.path.write_text("1.25 512\n1.26 516 1\n")
        with self.assertRaisesRegex(RecordError, "line 2"):
            spectrum.read_codes(self.path)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(RecordError, "missing"):
            spectrum.read_codes(Path(self.folder.name) / "none.txt")
        done = self.run_script("sine", Path(self.folder.name) / "none.txt")
        self.assertNotEqual(done.returncode, 0)
        self.assertTrue(done.stderr.startswith("error: "))

    def test_empty_file_fails(self):
        self.path.write_text("\n")
        with self.assertRaisesRegex(RecordError, "no conversion"):
            spectrum.read_codes(self.path)


if __name__ == "__main__":
    unittest.main()
