"""Tests of the block characterisation for the converter model."""

import math
import os
import re
import shutil
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

HERE = Path(__file__).parent
BENCH = HERE.parent / "bench"
sys.path[:0] = [str(HERE.parent / "model"), str(BENCH)]
import characterise  # noqa: E402
import records  # noqa: E402

CASES = HERE / "cases"
BOLTZMANN = 1.380649e-23


def hold_record(held, tracked, closed=375e-9, period=500e-9, inverted=False, drift=0.0):
    """Switch drive and top plate: tracked[k] while closed, held[k] from 1 ns after the opening on."""
    time = np.arange(0, len(held) * period, 0.25e-9)
    phase = time % period
    slot = np.minimum((time // period).astype(int), len(held) - 1)
    on = np.where(phase < closed, 3.3, 0.0)
    top = np.asarray(tracked)[slot].astype(float)
    after = phase >= closed + 1e-9
    top[after] = np.asarray(held)[slot[after]] + drift * (phase[after] - closed)
    if inverted:
        on = 3.3 - on
    return {"time": time, "on": on, "top": top}


def bisect(threshold, dvdd=1.2, centre=0.0, span=0.04, side=1):
    """Trials of the deck's bisection of a target whose decision is 1 above threshold."""
    low, high = f"{centre - span:.6g}", f"{centre + span:.6g}"
    steps = []
    while float(high) - float(low) > 20e-6:
        trial = f"{(float(low) + float(high)) / 2:.6g}"
        volts = dvdd if float(trial) > threshold else 1e-7
        steps.append((side, float(trial), volts))
        if volts > dvdd / 2:
            high = trial
        else:
            low = trial
    return steps, (float(low) + float(high)) / 2


def threshold_run(after_one, after_zero, rested=None, injection=-0.6e-3, step=2.4e-3, dvdd=1.2, swap_step=False):
    """Record and echoed trials of the threshold deck on a comparator with the given thresholds.

    The plate sits injection below each trial's target at the second decision and one step
    above it (after a 1) or below it (after a 0) at the first, which is decided against rested,
    by default the mean of the other two.
    """
    rested = 0.5 * (after_one + after_zero) if rested is None else rested
    first, one_target = bisect(after_one - injection, dvdd)
    second, _ = bisect(after_zero - injection, dvdd, one_target, 1.25e-3, -1)
    steps = first + second
    period = characterise.TRIAL_PERIOD
    time = np.arange(0, len(steps) * period + 5e-9, 0.25e-9)
    phase, slot = time % period, np.minimum((time // period).astype(int), len(steps) - 1)
    second_level = np.array([target + injection for _, target, _ in steps])
    sign = np.array([side for side, _, _ in steps]) * (-1 if swap_step else 1)
    first_level = second_level + sign * step
    first_decision = (first_level > rested).astype(float)
    second_decision = (second_level > np.array([after_one if side > 0 else after_zero for side, _, _ in steps])).astype(float)

    # Strobes high from 93.75 to 125 ns and from 156.25 to 187.5 ns of each trial
    strobe = np.where(((phase >= 93.75e-9) & (phase < 125e-9)) | (phase >= 156.25e-9), 3.3, 0.0)
    strobe[time >= len(steps) * period] = 0.0
    plate = np.where(phase < 125e-9, first_level[slot], second_level[slot])
    decision = np.where((phase >= 96e-9) & (phase < 158e-9), first_decision[slot], np.nan)
    later = phase >= 158e-9
    decision[later] = second_decision[slot[later]]
    early = phase < 96e-9
    decision[early] = np.concatenate(([0.0], second_decision))[slot[early]]
    decision[time >= len(steps) * period] = second_decision[-1]
    record = {"time": time, "top": 1.25 + plate, "vcm": np.full_like(time, 1.25), "cmp": decision * dvdd, "strobe": strobe}
    return record, steps


class HoldInstants(unittest.TestCase):
    def setUp(self):
        self.tracked = [2.375 - 0.28125 * level for level in range(9)]
        self.held = [value + 1e-3 * (1 + 0.5 * level) for level, value in enumerate(self.tracked)]

    def test_reads_the_held_plate_after_each_opening(self):
        print("  hold: nine openings with a known hold")
        record = hold_record(self.held, self.tracked)
        instants = characterise.hold_instants(record)
        found = characterise.held(record, "top", instants)
        np.testing.assert_allclose(found, self.held, atol=1e-9)
        np.testing.assert_allclose(instants, 375e-9 + characterise.HOLD_DELAY + 500e-9 * np.arange(9), atol=0.5e-9)

    def test_does_not_read_before_the_opening(self):
        record = hold_record(self.held, self.tracked)
        found = characterise.held(record, "top", characterise.hold_instants(record))
        self.assertTrue(all(abs(value - tracked) > 0.5e-3 for value, tracked in zip(found, self.tracked)))

    def test_inverted_switch_drive_fails(self):
        with self.assertRaises(records.RecordError):
            characterise.hold_instants(hold_record(self.held, self.tracked, inverted=True))

    def test_short_closure_fails(self):
        with self.assertRaisesRegex(records.RecordError, "closed only"):
            characterise.hold_instants(hold_record(self.held, self.tracked, closed=300e-9))

    def test_eight_openings_fail(self):
        with self.assertRaisesRegex(records.RecordError, "opens 8 times"):
            characterise.hold_instants(hold_record(self.held[:8], self.tracked[:8]))

    def test_moving_plate_fails(self):
        with self.assertRaisesRegex(records.RecordError, "still moves"):
            characterise.hold_instants(hold_record(self.held, self.tracked, drift=0.1e-3 / 1e-9))

    def test_truncated_record_fails(self):
        with self.assertRaises(records.RecordError):
            records.read(CASES / "characterise_hold_truncated.txt", ["time", "on", "top", "vref", "vcm"])

    def test_missing_record_fails(self):
        with self.assertRaisesRegex(records.RecordError, "missing"):
            records.read(CASES / "characterise_no_such_record.txt", ["time", "on", "top", "vref", "vcm"])


class Thresholds(unittest.TestCase):
    def test_searches_replayed(self):
        print("  threshold deck: bisections of known thresholds")
        record, steps = threshold_run(0.15e-3, -0.17e-3)
        self.assertEqual(characterise.replay_searches(steps, 1.2), [12, 7])

    def test_thresholds_after_a_one_and_a_zero(self):
        for after_one, after_zero in ((0.15e-3, -0.17e-3), (-0.17e-3, 0.15e-3), (3.2e-3, 3.9e-3), (-21.3e-3, -21.9e-3)):
            with self.subTest(after_one=after_one, after_zero=after_zero):
                record, steps = threshold_run(after_one, after_zero)
                found = characterise.circuit_thresholds(record, steps, 1.2)
                print(f"  thresholds {after_one * 1e3:+.3f} and {after_zero * 1e3:+.3f} mV found as "
                      f"{found[0] * 1e3:+.4f} and {found[1] * 1e3:+.4f} mV")
                self.assertAlmostEqual(found[0], after_one, delta=15e-6)
                self.assertAlmostEqual(found[1], after_zero, delta=15e-6)

    def test_offset_and_memory_from_both_searches(self):
        record, steps = threshold_run(0.15e-3, -0.17e-3)
        offset, memory = characterise.offset_and_memory(*characterise.circuit_thresholds(record, steps, 1.2))
        self.assertAlmostEqual(offset, -0.01e-3, delta=15e-6)
        self.assertAlmostEqual(memory, 0.16e-3, delta=15e-6)

    def test_offset_and_memory_in_both_orders(self):
        offset, memory = characterise.offset_and_memory(1.0e-3, 0.4e-3)
        self.assertAlmostEqual(offset, 0.7e-3, delta=1e-12)
        self.assertAlmostEqual(memory, 0.3e-3, delta=1e-12)
        offset, memory = characterise.offset_and_memory(0.4e-3, 1.0e-3)
        self.assertAlmostEqual(offset, 0.7e-3, delta=1e-12)
        self.assertAlmostEqual(memory, -0.3e-3, delta=1e-12)

    def test_step_of_the_wrong_sign_fails(self):
        # Bit 1 kept after a 0, or cleared after a 1, moves the plate the other way
        record, steps = threshold_run(0.15e-3, -0.17e-3, swap_step=True)
        with self.assertRaisesRegex(records.RecordError, "moves"):
            characterise.circuit_thresholds(record, steps, 1.2)

    def test_first_decision_of_the_other_sign_fails(self):
        # A rested threshold above the first decision's level makes every first decision a 0
        record, steps = threshold_run(0.15e-3, -0.17e-3, rested=5e-3)
        with self.assertRaisesRegex(records.RecordError, "followed a decision of 0"):
            characterise.circuit_thresholds(record, steps, 1.2)

    def test_decision_unlike_the_echo_fails(self):
        record, steps = threshold_run(0.15e-3, -0.17e-3)
        flipped = list(steps)
        side, target, volts = flipped[5]
        flipped[5] = (side, target, 1.2 - volts)
        with self.assertRaises(records.RecordError):
            characterise.circuit_thresholds(record, flipped, 1.2)

    def test_zero_above_a_one_fails(self):
        # Plate levels that cross over near the threshold, as an unsettled solver would give
        record, steps = threshold_run(0.15e-3, -0.17e-3)
        trials = characterise.trial_levels(record, 19)
        ones = [index for index, trial in enumerate(trials[:12]) if trial[3]]
        zeros = [index for index, trial in enumerate(trials[:12]) if not trial[3]]
        trials[ones[-1]] = trials[ones[-1]][:2] + (trials[zeros[-1]][2] - 1e-6, 1)
        with self.assertRaisesRegex(records.RecordError, "lies above"):
            characterise.circuit_threshold(trials[:12], 1)

    def test_threshold_outside_the_bracket_fails(self):
        record, steps = threshold_run(45e-3, 44.5e-3)
        with self.assertRaisesRegex(records.RecordError, "outside"):
            characterise.circuit_thresholds(record, steps, 1.2)

    def test_memory_beyond_the_second_bracket_fails(self):
        record, steps = threshold_run(0.15e-3, 1.6e-3)
        with self.assertRaisesRegex(records.RecordError, "outside"):
            characterise.circuit_thresholds(record, steps, 1.2)

    def test_short_search_fails(self):
        record, steps = threshold_run(0.15e-3, -0.17e-3)
        with self.assertRaisesRegex(records.RecordError, "echoed 18 trials"):
            characterise.circuit_thresholds(record, steps[:-1], 1.2)

    def test_decisions_read_against_dvdd(self):
        # A decision at 0.7 V is a 1 at dvdd 1.2 V and a 0 at dvdd 1.6 V, so the replay fails
        steps, _ = bisect(1e-3)
        steps = [(trial, 0.7 if volts > 0.6 else volts) for _, trial, volts in steps]
        self.assertAlmostEqual(characterise.bisection_threshold(steps, 1.2, 0.0, 0.04), 1e-3, delta=10e-6)
        with self.assertRaises(records.RecordError):
            characterise.bisection_threshold(steps, 1.6, 0.0, 0.04)

    def test_strobe_missing_fails(self):
        record, steps = threshold_run(0.15e-3, -0.17e-3)
        record["strobe"] = np.zeros_like(record["strobe"])
        with self.assertRaisesRegex(records.RecordError, "strobe"):
            characterise.circuit_thresholds(record, steps, 1.2)

    def test_trial_lines_are_read(self):
        log = "trial1                                     3.3\ntrial 1 0 1.2\ntrial -1 -7.8125E-05 1.23102E-07\nNo. of Data Rows : 403\n"
        self.assertEqual(characterise.trial_steps(log), [(1.0, 0.0, 1.2), (-1.0, -7.8125e-05, 1.23102e-07)])

    def test_garbled_trial_line_fails(self):
        with self.assertRaisesRegex(records.RecordError, "unreadable trial"):
            characterise.trial_steps((CASES / "characterise_comparator_garbled.log").read_text())


class Noise(unittest.TestCase):
    def test_flat_band(self):
        print("  noise: flat density over a known band")
        frequency = np.logspace(3, 10, 141)
        density = np.full_like(frequency, 20e-9)
        self.assertAlmostEqual(characterise.band_rms(frequency, density, 1e3, 1e8), 20e-9 * math.sqrt(1e8 - 1e3), delta=1e-9)

    def test_single_pole_preamplifier(self):
        # White input noise through a gain of 5 with one pole at 120 MHz: the estimate is the
        # density over pi/2 times the corner
        frequency = np.logspace(3, 10, 281)
        gain = 5 / np.sqrt(1 + (frequency / 120e6) ** 2)
        record = {"frequency": frequency, "onoise_spectrum": 20e-9 * gain, "inoise_spectrum": np.full_like(frequency, 20e-9)}
        self.assertAlmostEqual(characterise.corner_frequency(frequency, gain), 120e6, delta=1.2e6)
        expected = 20e-9 * math.sqrt(0.5 * math.pi * 120e6)
        self.assertAlmostEqual(characterise.comparator_noise(record), expected, delta=0.01 * expected)

    def test_driver_noise_over_the_sweep(self):
        frequency = np.logspace(3, 10, 141)
        record = {"frequency": frequency, "onoise_spectrum": np.where(frequency < 1e7, 100e-9, 0.0)}
        self.assertAlmostEqual(characterise.driver_noise(record), 100e-9 * math.sqrt(1e7), delta=0.03 * 100e-9 * math.sqrt(1e7))

    def test_gain_without_a_corner_fails(self):
        frequency = np.logspace(3, 6, 61)
        record = {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, 1e-7),
                  "inoise_spectrum": np.full_like(frequency, 2e-8)}
        with self.assertRaisesRegex(records.RecordError, "3 dB"):
            characterise.comparator_noise(record)

    def test_negative_density_fails(self):
        frequency = np.logspace(3, 6, 61)
        density = np.full_like(frequency, 1e-8)
        density[5] = -1e-9
        with self.assertRaises(records.RecordError):
            characterise.band_rms(frequency, density, 1e3, 1e6)

    def test_band_outside_the_sweep_fails(self):
        frequency = np.logspace(3, 6, 61)
        with self.assertRaises(records.RecordError):
            characterise.band_rms(frequency, np.full_like(frequency, 1e-8), 1e3, 1e7)


class ResistorNoise(unittest.TestCase):
    def test_resistor_at_4ktr_passes(self):
        print("  noise: the rppd check")
        characterise.check_resistor_noise(math.sqrt(4 * BOLTZMANN * 300.15 * 56e3) * 1.04, 56e3, 300.15)

    def test_silent_resistor_fails(self):
        with self.assertRaisesRegex(records.RecordError, "4kTR"):
            characterise.check_resistor_noise(0.0, 56e3, 300.15)

    def test_half_the_noise_power_fails(self):
        with self.assertRaises(records.RecordError):
            characterise.check_resistor_noise(math.sqrt(2 * BOLTZMANN * 300.15 * 56e3), 56e3, 300.15)

    def test_celsius_for_kelvin_fails(self):
        with self.assertRaises(records.RecordError):
            characterise.check_resistor_noise(math.sqrt(4 * BOLTZMANN * 300.15 * 56e3), 56e3, 27.0)


class Capacitances(unittest.TestCase):
    def test_bits_dummy_and_parasitic(self):
        print("  capacitances: synthetic AC record")
        found = characterise.capacitances(*records.read_ac(CASES / "characterise_caps.txt"))
        for bit in range(10):
            self.assertAlmostEqual(found[f"cap_{bit}"] / (2 ** bit * 6.3e-15 * (1 + 0.001 * (bit - 4))), 1.0, delta=1e-9)
        self.assertAlmostEqual(found["cap_dummy"], 6.25e-15, delta=1e-21)
        self.assertAlmostEqual(found["cap_parasitic"], 190e-15, delta=1e-19)

    def test_top_current_of_the_wrong_sign_fails(self):
        currents, frequency = records.read_ac(CASES / "characterise_caps.txt")
        currents["i(vtop)"] = -currents["i(vtop)"]
        with self.assertRaises(records.RecordError):
            characterise.capacitances(currents, frequency)

    def test_missing_bit_fails(self):
        currents, frequency = records.read_ac(CASES / "characterise_caps.txt")
        del currents["i(vb3)"]
        with self.assertRaisesRegex(records.RecordError, "vb3"):
            characterise.capacitances(currents, frequency)

    def test_garbled_record_fails(self):
        with self.assertRaises(records.RecordError):
            records.read_ac(CASES / "characterise_caps_garbled.txt")

    def test_plate_loads_by_level(self):
        print("  capacitances: the plate's load at nine levels")
        found = [{"cap_parasitic": (170 + level * (level - 4)) * 1e-15} for level in range(9)]
        loads = characterise.plate_loads(found)
        self.assertEqual([loads[f"parasitic_top_{level}"] for level in range(9)], characterise.PLATE_LEVELS)
        self.assertAlmostEqual(characterise.PLATE_LEVELS[4], 1.25, places=12)
        self.assertAlmostEqual(loads["parasitic_cap_0"], 170e-15, delta=1e-21)
        self.assertAlmostEqual(loads["parasitic_cap_4"], 170e-15, delta=1e-21)
        self.assertAlmostEqual(loads["parasitic_cap_8"], 202e-15, delta=1e-21)
        self.assertAlmostEqual(loads["parasitic_cap_2"], 166e-15, delta=1e-21)

    def test_plate_loads_of_eight_levels_fail(self):
        with self.assertRaisesRegex(records.RecordError, "8 levels"):
            characterise.plate_loads([{"cap_parasitic": 170e-15}] * 8)


class Parameters(unittest.TestCase):
    def setUp(self):
        self.directory = Path(tempfile.mkdtemp(prefix="characterise_"))

    def tearDown(self):
        shutil.rmtree(self.directory)

    def test_written_in_order_at_full_precision(self):
        print("  parameters: file order and precision")
        params = {name: (index + 1) / 7 for index, name in enumerate(characterise.NAMES)}
        path = self.directory / "model.params"
        characterise.write_params(params, path)
        lines = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
        self.assertEqual([name for name, _ in lines], list(characterise.NAMES))
        self.assertEqual(len(characterise.NAMES), 55)
        self.assertEqual([float(value) for _, value in lines], [params[name] for name in characterise.NAMES])

    def test_missing_parameter_fails(self):
        params = {name: 1.0 for name in characterise.NAMES if name != "memory"}
        with self.assertRaisesRegex(records.RecordError, "memory"):
            characterise.write_params(params, self.directory / "model.params")

    def test_missing_header_fails_before_any_run(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_TEMP": "27", "SIGNOFF_DVDD": "1.2"}):
            with self.assertRaisesRegex(records.RecordError, "missing"):
                characterise.characterise(self.directory, self.directory / "header.spice", self.directory / "cells.spice")

    def test_unset_temperature_fails(self):
        environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_TEMP"}
        with mock.patch.dict(os.environ, environment, clear=True):
            with self.assertRaisesRegex(records.RecordError, "SIGNOFF_TEMP"):
                characterise.characterise(self.directory, self.directory / "header.spice", self.directory / "cells.spice")


class SampleOrder(unittest.TestCase):
    def test_decks_draw_their_blocks_in_one_order(self):
        # Mismatch is drawn in netlist order, so every model deck must open with the same
        # instances as the longest one
        print("  decks: mismatched blocks in one order")
        def opening(name):
            text = (BENCH / f"{name}.sp").read_text()
            block = text.split("* Keep these blocks first", 1)[1].split("\n\n", 1)[0]
            return [(line.split()[0], line.split()[-1]) for line in block.splitlines() if re.match(r"x", line)]
        orders = {name: opening(name) for name in characterise.DECKS}
        longest = max(orders.values(), key=len)
        self.assertGreaterEqual(len(longest), 18)
        for name, order in orders.items():
            self.assertEqual(order, longest[:len(order)], name)


if __name__ == "__main__":
    unittest.main()
