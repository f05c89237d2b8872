"""Tests of the real-number model and its run script."""

import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
ROOT = HERE.parent
sys.path[:0] = [str(HERE), str(ROOT / "model"), str(ROOT / "bench")]
import model_sim  # noqa: E402
import spectrum  # noqa: E402
from model_sim import ModelError  # noqa: E402

CASES = HERE / "cases"
VREF = 2.5
LSB = VREF / 1024
UNIT = 6.3e-15
BOLTZMANN = 1.380649e-23
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
NETLIST = [ROOT / "build" / "logic" / "sar_ctrl_synth.v", ROOT / "build" / "logic" / "sg13g2_stdcell_sim.v",
           KIT / "libs.ref" / "sg13g2_stdcell" / "verilog" / "sg13g2_udp.v"]

# Code, and position inside it in LSB: middles, both ends, and the ends of the range
IDEAL_POINTS = [(0, 0.5), (3, 0.1), (100, 0.9), (255, 0.5), (511, 0.9), (512, 0.1), (700, 0.5), (1020, 0.9), (1023, 0.5)]


def tap_of(code, position=0.5):
    return (code + position) * LSB


def ideal_code(tap):
    return math.floor(tap / VREF * 1024)


class Model(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.root = Path(cls.folder.name)
        cls.vvp = model_sim.compile_model(cls.root / "build")
        cls.runs = 0

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def params(self, **changes):
        """A copy of the nominal parameters with some values changed."""
        lines = model_sim.NOMINAL.read_text().splitlines()
        for name, value in changes.items():
            index = next((index for index, line in enumerate(lines) if line.split()[:1] == [name]), None)
            self.assertIsNotNone(index, f"nominal.params has no {name}")
            lines[index] = f"{name} {value!r}"
        Model.runs += 1
        path = self.root / f"changed_{Model.runs}.params"
        path.write_text("\n".join(lines) + "\n")
        return path

    def convert(self, taps, params=model_sim.NOMINAL, seed=1, vvp=None):
        Model.runs += 1
        run = model_sim.run_model("dc", params, seed, self.root / f"run_{Model.runs}", vvp=vvp or self.vvp, taps=taps)
        np.testing.assert_allclose(run.taps, taps, atol=1e-6)
        return [int(code) for code in run.codes]

    def test_ideal_dc_codes(self):
        taps = [tap_of(code, position) for code, position in IDEAL_POINTS]
        codes = self.convert(taps)
        print(f"  codes {codes}")
        self.assertEqual(codes, [ideal_code(tap) for tap in taps])
        self.assertEqual(codes, [code for code, _ in IDEAL_POINTS])

    def test_offset_raises_codes(self):
        # A positive offset asks for more top-plate voltage before a 1, which drops trial bits
        taps = [tap_of(code) for code in (100, 511, 900)]
        for offset, step in ((1.25 * LSB, 1), (-1.25 * LSB, -1)):
            with self.subTest(offset=offset):
                self.assertEqual(self.convert(taps, self.params(offset=offset)), [100 + step, 511 + step, 900 + step])

    def test_hold_table(self):
        # Hold 5 LSB lower at tap 1.25 V: taps in the segments on either side see part of it
        params = self.params(hold_top_4=1.25 - 5 * LSB)
        taps = [1.25 + 0.5 * LSB, 1.109375 + 0.2 * LSB, 1.4 + 0.5 * LSB, 1.53125 + 0.5 * LSB, 0.6875 + 0.5 * LSB]
        weights = [max(0.0, 1 - abs(tap - 1.25) / 0.28125) for tap in taps]
        codes = self.convert(taps, params)
        print(f"  codes {codes}")
        self.assertEqual(codes, [math.floor(tap / LSB + 5 * weight) for tap, weight in zip(taps, weights)])
        self.assertEqual(codes[0], 517)

    def test_table_extended(self):
        # Steepen the top end segment by 10%: the tap beyond the table follows its extension
        params = self.params(hold_top_8=0.125 - 0.1 * 0.28125)
        taps = [2.40, 2.45, 2.234375 + 0.5 * LSB]
        extra = [0.1 * (tap - 2.09375) / LSB for tap in taps]
        codes = self.convert(taps, params)
        print(f"  codes {codes}")
        self.assertEqual(codes, [math.floor(tap / LSB + more) for tap, more in zip(taps, extra)])
        self.assertEqual(codes, [995, 1018, 921])

    def parasitic(self, loads):
        """Changes that give the top plate the given parasitic at its nine levels, and cap_parasitic at vcm."""
        changes = {f"parasitic_cap_{level}": load for level, load in enumerate(loads)}
        changes["cap_parasitic"] = loads[4]
        return changes

    def test_parasitic_attenuates_dac(self):
        # A parasitic equal to the array halves every DAC step, so the gain about mid-scale doubles
        params = self.params(**self.parasitic([1024 * UNIT] * 9))
        taps = [1.35, 1.15, 1.25 + 0.3 * LSB]
        codes = self.convert(taps, params)
        print(f"  codes {codes}")
        self.assertEqual(codes, [1023 - (math.ceil(512 + (1.25 - tap) * 2048 / VREF) - 1) for tap in taps])
        self.assertEqual(codes, [593, 430, 512])

    def test_parasitic_that_follows_the_plate(self):
        # A parasitic equal to the array up to 0.9625 V, falling linearly to none at 1.25 V and
        # above. A plate held above 1.25 V never meets it, so those taps convert ideally. A plate
        # held at h below 0.9625 V needs the charge of the array over (1.25 - h) plus the
        # parasitic's, array times (0.9625 - h + 0.14375), to reach vcm, so the code is
        # 512 + (2 tap - 2.64375) / LSB with tap = 2.5 - h.
        params = self.params(**self.parasitic([1024 * UNIT] * 4 + [0.0] * 5))
        taps = [0.8, 1.15, 1.6, 1.7]
        codes = self.convert(taps, params)
        print(f"  codes {codes}")
        self.assertEqual(codes[:2], [ideal_code(tap) for tap in taps[:2]])
        self.assertEqual(codes[2:], [512 + math.floor((2 * tap - 2.64375) / LSB) for tap in taps[2:]])
        self.assertEqual(codes, [327, 471, 739, 821])

    def test_memory(self):
        # The last decision of code 100 or 101 follows a decision of 1, and that of code 102 or 103
        # a decision of 0. With 0.3 LSB of memory the edge to 101 falls to 100.7 LSB and the edge
        # to 103 rises to 103.3 LSB. The first decision of a conversion follows the sampling
        # phase, a rest, so a tap 0.15 LSB above mid-scale reads 512 whatever came before.
        params = self.params(memory=0.3 * LSB)
        middle = 1.25 + 0.15 * LSB
        taps = [middle, tap_of(100, 0.85), middle, tap_of(103, 0.15), middle]
        self.assertEqual(self.convert(taps, params), [512, 101, 512, 102, 512])
        self.assertEqual(self.convert(taps), [512, 100, 512, 103, 512])

    def test_memory_of_the_other_sign(self):
        params = self.params(memory=-0.3 * LSB)
        taps = [tap_of(100, 0.15), tap_of(102, 0.85)]
        self.assertEqual(self.convert(taps, params), [99, 103])
        self.assertEqual(self.convert(taps), [100, 102])

    def levels(self, params, name):
        Model.runs += 1
        found = model_sim.transition_levels(params, self.root / f"levels_{Model.runs}", vvp=self.vvp, low=1.0, high=1.3)
        return spectrum.dnl_from_levels(found.edges, found.levels)

    def test_levels_of_the_ideal_model(self):
        codes, dnl = self.levels(model_sim.NOMINAL, "ideal")
        print(f"  codes {codes[0]} to {codes[-1]}, largest |DNL| {np.max(np.abs(dnl)):.4f}")
        self.assertEqual((codes[0], codes[-1]), (410, 531))
        self.assertLessEqual(np.max(np.abs(dnl)), model_sim.EDGE_RESOLUTION / LSB)

    def test_levels_with_bit_4_off(self):
        # Bit 4 of the DAC code sets where the output code reaches 16 mod 32, because the code is
        # 1023 minus the DAC code: a heavy bit 4 widens those codes and narrows the codes 0 mod 32
        for error in (0.3, -0.3):
            with self.subTest(error=error):
                codes, dnl = self.levels(self.params(cap_4=(16 + error) * UNIT), f"bit4_{error}")
                sets, clears = codes % 32 == 16, codes % 32 == 0
                print(f"  bit 4 off by {error:+.1f} unit: DNL {dnl[sets].mean():+.4f} and {dnl[clears].mean():+.4f}")
                np.testing.assert_allclose(dnl[sets], error, atol=0.015)
                np.testing.assert_allclose(dnl[clears], -error, atol=0.015)
                np.testing.assert_allclose(dnl[~(sets | clears)], 0.0, atol=0.015)

    def check_spread(self, params, rms_lsb):
        # Convert one tap 200 times and compare the spread of the codes with the noise and rounding
        codes = np.array(self.convert([tap_of(300)] * 200, params, seed=4))
        spread = codes.std()
        expected = math.sqrt(rms_lsb ** 2 + 1 / 12)
        print(f"  spread {spread:.3f} LSB, {expected:.3f} LSB expected")
        self.assertAlmostEqual(codes.mean(), 300.0, delta=0.25)
        self.assertGreater(spread, 0.8 * expected)
        self.assertLess(spread, 1.2 * expected)

    def test_driver_noise(self):
        self.check_spread(self.params(driver_noise=LSB), 1.0)

    def test_comparator_noise(self):
        # At the middle of code 300 two decisions sit 0.5 LSB from their thresholds: the trial of
        # code 299 (bit 2) and the last one. With 0.5 LSB rms each goes wrong in 15.9% of
        # conversions, so 29% of the codes move, to 299 or 301. Decisions 1.5 LSB away go wrong
        # in 0.13% and can reach 298 or 302.
        codes = np.array(self.convert([tap_of(300)] * 400, self.params(comparator_noise=0.5 * LSB), seed=4))
        moved = np.mean(codes != 300)
        print(f"  {moved:.1%} of codes moved, 29% expected")
        self.assertLessEqual(set(codes), {298, 299, 300, 301, 302})
        self.assertGreater(np.mean(codes == 299), 0.08)
        self.assertGreater(np.mean(codes == 301), 0.08)
        self.assertGreater(moved, 0.22)
        self.assertLess(moved, 0.37)

    def test_kt_over_c(self):
        # A temperature that puts kT/C at 1 LSB rms on the 1024-unit array
        self.check_spread(self.params(temperature=LSB ** 2 * 1024 * UNIT / BOLTZMANN), 1.0)

    def test_noiseless_leaves_out_every_noise(self):
        print("  case: large noise of every kind, with and without +noiseless")
        taps = [tap_of(300)] * 40
        params = self.params(comparator_noise=LSB, driver_noise=LSB, temperature=LSB ** 2 * 1024 * UNIT / BOLTZMANN)
        Model.runs += 1
        run = model_sim.run_model("dc", params, 3, self.root / f"run_{Model.runs}", vvp=self.vvp, taps=taps, noiseless=True)
        self.assertEqual(set(int(code) for code in run.codes), {300})
        self.assertGreater(len(set(self.convert(taps, params, seed=3))), 1)

    def test_seed_repeats(self):
        taps = list(np.linspace(0.2, 2.3, 40))
        for name in ("comparator_noise", "driver_noise"):
            with self.subTest(noise=name):
                params = self.params(**{name: 2e-3})
                first = self.convert(taps, params, seed=5)
                self.assertEqual(self.convert(taps, params, seed=5), first)
                self.assertNotEqual(self.convert(taps, params, seed=6), first)

    def test_sine(self):
        run = model_sim.run_model("sine", model_sim.NOMINAL, 1, self.root / "sine", vvp=self.vvp)
        sndr = spectrum.sndr_db(run.codes)
        amplitude = 1.1 / LSB
        print(f"  sndr {sndr:.2f} dB in {run.cpu_seconds:.2f} CPU-s")
        self.assertAlmostEqual(sndr, 10 * math.log10(amplitude ** 2 / 2 * 12), delta=0.3)
        np.testing.assert_allclose(run.taps, 1.25 + 1.1 * np.sin(2 * np.pi * 409 * np.arange(4096) / 4096), atol=1e-6)

    def test_short_ramp(self):
        run = model_sim.run_model("ramp", model_sim.NOMINAL, 1, self.root / "ramp", vvp=self.vvp, low=1.0, high=1.3)
        self.assertEqual(len(run.codes), model_sim.ramp_count(1.0, 1.3))
        taps = np.linspace(1.0, 1.3, len(run.codes))
        np.testing.assert_allclose(run.taps, taps, atol=1e-6)

        # Leave out taps within 0.05 LSB of an edge, where kT/C noise (0.01 LSB) can decide
        position = taps / LSB % 1
        clear = (position > 0.05) & (position < 0.95)
        print(f"  {np.count_nonzero(clear)} of {len(taps)} taps clear of an edge")
        self.assertEqual([int(code) for code in run.codes[clear]], [ideal_code(tap) for tap in taps[clear]])
        self.assertLess(spectrum.dnl_lsb(run.codes), 1.5 / 16)

    def test_netlist_controller(self):
        for path in NETLIST:
            self.assertTrue(path.is_file(), f"{path} is missing; build the logic first (make logic)")
        vvp = model_sim.compile_model(self.root / "netlist", NETLIST)
        taps = [tap_of(code, position) for code, position in IDEAL_POINTS]
        self.assertEqual(self.convert(taps, vvp=vvp), [code for code, _ in IDEAL_POINTS])


class Failures(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.root = Path(cls.folder.name)
        cls.vvp = model_sim.compile_model(cls.root / "build")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def fails(self, params, message):
        print(f"  case: {Path(params).name}")
        with self.assertRaisesRegex(ModelError, message):
            model_sim.run_model("dc", params, 1, self.root / "run", vvp=self.vvp, taps=[1.0])

    def test_missing_file(self):
        self.fails(self.root / "none.params", "cannot open")

    def test_garbled_value(self):
        self.fails(CASES / "model_garbled.params", "line 5 is not a name and a number")

    def test_missing_name(self):
        self.fails(CASES / "model_missing_name.params", "has no vcm")

    def test_unknown_name(self):
        self.fails(CASES / "model_unknown_name.params", "unknown name gain")

    def test_repeated_name(self):
        self.fails(CASES / "model_repeated_name.params", "repeats cap_3")

    def test_falling_taps(self):
        self.fails(CASES / "model_falling_taps.params", "hold_tap_5 does not rise")

    def test_unknown_mode(self):
        with self.assertRaisesRegex(ModelError, "unknown mode"):
            model_sim.run_model("step", model_sim.NOMINAL, 1, self.root / "run", vvp=self.vvp)

    def test_levels_without_parameters(self):
        with self.assertRaisesRegex(ModelError, "cannot open"):
            model_sim.transition_levels(self.root / "none.params", self.root / "levels", vvp=self.vvp, low=1.0, high=1.3)

    def test_missing_controller(self):
        with self.assertRaisesRegex(ModelError, "missing"):
            model_sim.compile_model(self.root / "other", [self.root / "sar_ctrl_synth.v"])


if __name__ == "__main__":
    unittest.main()
