#!/usr/bin/env python3
"""Phase margin and crossing of the driver loop from closed-loop AC data."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import records  # noqa: E402

LEVELS = [("low", 0.125), ("mid", 1.25), ("high", 2.375)]


def loop_gain(data):
    # Form T = H / (H(f_low) - H) from the closed-loop response H
    frequency = data[:, 0]
    closed = data[:, 1] + 1j * data[:, 2]
    if np.any(np.diff(frequency) <= 0):
        raise records.RecordError("frequency is not rising")
    reference = closed[0]
    if abs(reference) == 0:
        raise records.RecordError("closed-loop gain is zero at the lowest frequency")
    return frequency[1:], closed[1:] / (reference - closed[1:])


def crossing(frequency, loop):
    # Find the first fall of |T| through 1, interpolated in log frequency
    magnitude = np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    if magnitude[0] <= 0:
        raise records.RecordError("loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude <= 0)[0]
    if len(below) == 0:
        raise records.RecordError("loop gain never falls to 1")
    k = below[0]
    share = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
    log_f = np.log10(frequency[k - 1]) + share * (np.log10(frequency[k]) - np.log10(frequency[k - 1]))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 10 ** log_f, 180.0 + phase_at


def measure(directory):
    results = []
    for name, level in LEVELS:
        data = records.table(records.read(Path(directory) / ("loop_%s.txt" % name), ("frequency", "real", "imaginary")))
        frequency, loop = loop_gain(data)
        f_cross, margin = crossing(frequency, loop)
        print("out %.3f V: crossing %.2f MHz, phase margin %.1f deg" % (level, f_cross / 1e6, margin))
        results.append((f_cross, margin))
    return min(r[1] for r in results), min(r[0] for r in results)


def main():
    margin, f_cross = measure(records.run_folder())
    print("pm_deg = %.2f" % margin)
    print("ugf_mhz = %.3f" % (f_cross / 1e6))


if __name__ == "__main__":
    records.run(main)
